"""Checks of the library's netlists."""
