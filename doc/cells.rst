Cells
=====

Every cell is a PCell of the KLayout library ``Cadmux7T``, drawn on the row template of
``doc/template.rst``. The default parameters give the released cell, which ``make gds`` writes
to ``build/gds``. Each cell's width in sites is fixed in its PCell.

=========  =====  ==========================================================
Cell       Sites  Function
=========  =====  ==========================================================
INV_X1     3      Y = !A
EINV_X1    5      Y = !A while EN_N = 0, else high impedance
TAP        3      ties NWell to VDD and the substrate to VSS
FILL1      1      rails and wells only
FILL2      2      rails and wells only
=========  =====  ==========================================================

Parameters
----------

The parameters are device widths in um. In EINV_X1, wn and wp set every N and every P device,
the enable inverter included. The lower end of every range is one diffusion contact, Cnt.a
with Cnt.c on both sides. The upper end is the template's widest device (see the device limits
in ``doc/template.rst``), except for wn in EINV_X1, where the A contact between the split
enable gate's halves stops the N diffusion first.

=========  =========  =======  ============
Cell       Parameter  Default  Range
=========  =========  =======  ============
INV_X1     wn         0.42     0.30 to 0.77
INV_X1     wp         0.60     0.30 to 0.74
EINV_X1    wn         0.42     0.30 to 0.42
EINV_X1    wp         0.60     0.30 to 0.74
=========  =========  =======  ============

A value outside its range, an unknown parameter or a value that is not a number is refused
with an error that names the cell and the range, and nothing is written. The tests build both
ends of every range and fail a value one grid step (5 nm) past each end. The variant cells at
the ends of the ranges are not yet judged by ``signoff``, and ``signoff/pending`` lists them.
