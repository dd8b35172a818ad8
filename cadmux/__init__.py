"""Cadmux 7-track standard cells for IHP SG13G2."""
