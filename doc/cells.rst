Cells
=====

Every cell is a PCell of the KLayout library ``Cadmux7T``, drawn on the row template of
``doc/template.rst``. The default parameters give the released cell, which ``make gds`` writes
to ``build/gds``. Each cell's width in sites is fixed in its PCell.

=========  =====  ==========================================================  ================
Cell       Sites  Function                                                    Pins
=========  =====  ==========================================================  ================
INV_X1     3      Y = !A                                                      A, Y
EINV_X1    6      Y = !A while EN_N = 0, else high impedance                  A, EN_N, Y
MUX2_X1    10     Y = S ? A1 : A0                                             A0, A1, S, Y
TAP        3      ties NWell to VDD and the substrate to VSS                  VDD, VSS only
FILL1      1      rails and wells only                                        VDD, VSS only
FILL2      2      rails and wells only                                        VDD, VSS only
=========  =====  ==========================================================  ================

Column placer
-------------

INV_X1, EINV_X1 and MUX2_X1 are drawn by the column placer (``cadmux/cells/placer.py``), and TAP and
the fillers by its frame. A cell lists its columns from left to right. A column is either a
diffusion contact, with its N net and its P net (a missing net means no diffusion there), or a
gate, which is one line on one net, a split gate with separate N and P nets, or a half gate
over one band only. Two gates side by side share an uncontacted diffusion, and a gate next to
a contact sits at the contacted pitch. The placer checks that every gate half has diffusion
contacts of its band on both sides, then shifts the row once, either against a side margin or
so that a named column falls on a Metal2 track, and draws Activ, the gate lines and the
contacts. Contacts on VSS and VDD get their rail straps. A contact can be placed low, in the
middle or high in its band, which frees Metal1 room beside the gate contacts, or left out of
one band, where the diffusion then runs on under the column as a stack's inner node. A gate
column with no net is a diffusion break (Act.b between the two contacts).

After placement a cell wires by anchor. Gate contacts are placed beside a gate (or out along
a poly strip to a track), gate lines are extended or bridged in poly, Metal1 is drawn by net,
and pins are Via1 pads on track crossings. All coordinates are whole nanometres on the 5 nm
grid. Every Metal1 box is checked when it is drawn against the Metal1 of every other net for
M1.b, and at the end each net must be one piece with no notch under M1.b. Sub-blocks are lists
of columns that a cell joins together: the inverter column, which MUX2_X1 uses twice, and
the tri-state leg and its second P finger. MUX2_X1 lays out its two legs in a column order of
its own (see below).

INV_X1
------

One gate over an N and a P device, sources on the left and strapped to the rails, drain on
the right. The P device is 0.74 um, the template's limit. The N device is 0.42 um, the width
that balances the rising and falling delay into 10 fF at tt. Plain ngspice runs of the
schematic at tt, with the drive bench's ramp and loads, gave a rise over fall of 1.003 at
0.42 um, 0.995 at 0.415 um and 1.010 at 0.425 um. The source contacts sit at the
outer ends of their diffusions, so A's Via1 pads on tracks 2 and 3 keep M1.b from them at
every device width.

EINV_X1
-------

An enable inverter makes EN from EN_N. The tri-state leg shares its supply contact. Its N
stack is one finger (EN on the supply side, A on the output side), and its P stack is two
fingers mirrored about the Y contact (EN_N on the supply side, A on the output side), so the
cell holds eight transistors in 6 sites.

==========  ==========================================  ==========
Device      Net (drain, gate, source)                   W (um)
==========  ==========================================  ==========
MN0, MP0    EN, EN_N, VSS and VDD                       0.70, 0.74
MN1, MN2    n1 and Y, EN and A, VSS and n1              0.70
MP1, MP2    p1 and Y, EN_N and A, VDD and p1            0.74
MP3, MP4    p2 and Y, EN_N and A, VDD and p2            0.74
==========  ==========================================  ==========

A single P stack of two 0.74 um devices has 2.1 times INV_X1's rising drive resistance
(design review R12), so the P stack takes two fingers. For the N stack, the same plain
ngspice runs of the schematic at tt gave a falling ratio of 1.22 at 0.64 um and 1.10 at
0.70 um, so it is drawn at 0.70 um to leave room for extraction under 1.3. Its width is capped at 0.71 um, because EN_N's gate contact on track 4 must
keep Gat.b above the split gate's EN pad. Two N stacks would halve the falling resistance, but
the second one's EN gate lies beyond the Y strap, which no Metal1 crosses in the middle of the
cell. With the Y contacts pushed towards the middle of their bands, only one Metal1 jumper
crosses Y, on track 6 above its P contact, and it carries EN_N to the second P finger. A sits
on the right of Y, in the room that the single N stack leaves below the second P finger.

MUX2_X1
-------

MUX2_X1 is a select inverter, two tri-state legs into the inner node Z, and an output inverter
of INV_X1's sizes, so Y is driven like INV_X1's output. The leg of A0 is enabled while S = 0
and the leg of A1 while S = 1. The legs sit between two diffusion breaks, the output inverter
on their left and the select inverter on their right, and every N device is 0.42 um and every
P device 0.74 um.

In a 7-track row we found no Metal1 wiring for the usual arrangement of two legs about a
shared Z contact. Each leg's enable gate is split (SN and S in one leg, S and SN in the other), so S and
SN must both cross the Z strap to reach the far leg, and only tracks 1 and 6 pass it. We keep
every gate whole instead. From left to right the gates are A0, SN, A1 and S. The N band pairs
them as the legs' N stacks (A0 with SN, A1 with S) and the P band as the P stacks of A1 (with
SN) and of A0 (with S). The P stack of A0 is then split between the two ends of the legs, and
its inner node p0 is joined in Metal1, on track 6 over Z's P contact and on track 5 under the
VDD contact. The inner nodes n1, n2 and p1 are left uncontacted.

==========  ==========================================  ==========
Device      Net (drain, gate, source)                   W (um)
==========  ==========================================  ==========
MN0, MP0    SN, S, VSS and VDD                          0.42, 0.74
MN1, MN2    n1 and Z, A0 and SN, VSS and n1             0.42
MP1, MP2    p0 and Z, S and A0, VDD and p0              0.74
MN3, MN4    Z and n2, A1 and S, n2 and VSS              0.42
MP3, MP4    Z and p1, SN and A1, p1 and VDD             0.74
MN5, MP5    Y, Z, VSS and VDD                           0.42, 0.74
==========  ==========================================  ==========

Z turns from its P contact to its N contact on track 3 one column further right. A0 and the
output inverter are wired on its left, SN, A1 and S on its right, and only p0 passes it. Z
reaches the output gate on track 4, SN reaches the select inverter's drains on track 4, and
the legs' S gate is joined to the select gate in poly just above the N diffusion. While S
switches with A0 = A1, neither leg drives Z for about one select-inverter delay, and Z keeps
its charge. The switch-level check reports these two gaps, and they are accepted against the
select-glitch row of the drive bench.

The cell is 10 sites (14.11 um2). That meets its area goal (sg13g2_mux2_1, 18.144 um2) but
not the library's aim of 0.75 times it (13.6 um2, 9 sites). The columns need 4.74 um with
their margins, and the two diffusion breaks take 1.02 um of it.

Drive
-----

Drive resistance is the delay into 20 fF less the delay into 10 fF, over 10 fF, with a
0.1 ns input ramp, on the output edge named. The figures below come from the drive bench
(``benches/drive.sp``) in ``signoff run signoff/cadmux.toml`` on the extracted netlists of
the layouts that ``make gds`` builds at this revision. The spec rows bound the EINV_X1 and
MUX2_X1 ratios at 1.3 at tt and ss, and INV_X1's balance between 0.85 and 1.15 at tt.
MUX2_X1 is measured from A0 to Y with S and A1 low.

======  ==========  ==========  ===========  ===========  ==========  ==========  =======
Corner  INV rise    INV fall    EINV rise    EINV fall    Rise        Fall        INV
        (kOhm)      (kOhm)      (kOhm)       (kOhm)       ratio       ratio       balance
======  ==========  ==========  ===========  ===========  ==========  ==========  =======
tt      4.17        4.02        4.37         4.41         1.049       1.097       1.005
ss      6.52        6.79        6.88         7.31         1.056       1.076       0.959
======  ==========  ==========  ===========  ===========  ==========  ==========  =======

======  ==========  ==========  ==========  ==========  ==========
Corner  MUX rise    MUX fall    Rise        Fall        Select
        (kOhm)      (kOhm)      ratio       ratio       glitch (%)
======  ==========  ==========  ==========  ==========  ==========
tt      4.21        4.16        1.009       1.036       0.28
ss      6.58        6.98        1.010       1.027       0.30
======  ==========  ==========  ==========  ==========  ==========

The balance row holds at tt only, where the N width was chosen. The select glitch is the
furthest that Y moves from its rail, in percent of VDD, while S rises or falls once with
A0 = A1 at either level and Y drives 10 fF. Its row bounds it at 10%, and what shows on Y
at this revision is mostly coupling from S.

Parameters
----------

The parameters are device widths in um. In EINV_X1 and MUX2_X1, wn and wp set every N and
every P device, the inverters included. The lower end of every range is one diffusion contact, Cnt.a
with Cnt.c on both sides, except for wp in EINV_X1. There the supply's P contact must keep
M1.b above EN_N's contact on track 4. The upper end is the template's widest device (see the
device limits in ``doc/template.rst``), except for wn in EINV_X1, which stops at Gat.b below
EN_N's contact. The lower end of wp in MUX2_X1 is set by p0 on track 5, which must keep M1.b
below the VDD contact that sits high in the P band.

=========  =========  =======  ============
Cell       Parameter  Default  Range
=========  =========  =======  ============
INV_X1     wn         0.42     0.30 to 0.77
INV_X1     wp         0.74     0.30 to 0.74
EINV_X1    wn         0.70     0.30 to 0.71
EINV_X1    wp         0.74     0.32 to 0.74
MUX2_X1    wn         0.42     0.30 to 0.77
MUX2_X1    wp         0.74     0.69 to 0.74
=========  =========  =======  ============

A value outside its range, an unknown parameter or a value that is not a number is refused
with an error that names the cell and the range, and nothing is written. The tests draw both
ends of every range and show that one grid step (5 nm) past each end fails in the placer's own
checks as well. ``make sweep`` builds variant cells at every corner of each cell's parameter
box and at its middle, with their own CDL and LEF, and ``signoff run signoff/sweep.toml``
judges them (drc, abutment, lvs, pex, lef and original). Routing, logic and Liberty of the
variants are listed in ``signoff/pending``.

Pin access
----------

Every signal pin offers at least two Via1 landings on distinct track crossings. A landing is
a crossing where a Via1_YX or Via1_XX pad, on the tracks that the template allows it, lies
wholly on the pin's own Metal1. ``python -m cadmux.pins`` counts them on a built GDS, and the
tests hold this table to the built cells. Crossings are given as Metal2 track / Metal1 track.

=========  =====  ========  ==============================
Cell       Pin    Landings  Crossings
=========  =====  ========  ==============================
INV_X1     A      2         1/2, 1/3
INV_X1     Y      4         2/2, 2/3, 2/4, 2/5
EINV_X1    A      3         4/1, 4/2, 5/1
EINV_X1    EN_N   3         2/4, 3/6, 4/4
EINV_X1    Y      3         3/2, 3/3, 3/4
MUX2_X1    A0     2         1/3, 2/3
MUX2_X1    A1     2         6/3, 7/3
MUX2_X1    S      2         6/2, 7/2
MUX2_X1    Y      4         0/2, 0/3, 0/4, 0/5
=========  =====  ========  ==============================
