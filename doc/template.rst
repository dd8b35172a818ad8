Row template
============

Cadmux cells sit in rows 2.94 um high, seven Metal1 tracks of 0.42 um, with the VSS rail on
the bottom edge and the VDD rail on the top edge. Rows alternate N and FS, so two neighbouring
rows share a rail and an NWell. The values live in ``tech/template.toml`` and the rule values
in ``tech/sg13g2_rules.toml``. This page gives each value with the rule it rests on, so that
abutment and pin access can be checked by reading it. Rule names and section numbers are those
of the SG13G2 Layout Rules. All lengths are in um, and y is measured up from the cell's bottom
edge, which is the centre line of the VSS rail.

Site and row
------------

=============  ===============  ====================================================
Item           Value            Rests on
=============  ===============  ====================================================
Site           ``CadmuxSite``   CLASS CORE, SYMMETRY Y
Site width     0.48             the Metal2 pitch
Row height     2.94             7 Metal1 pitches of 0.42
Cell width     whole sites      cells abut on the site grid
=============  ===============  ====================================================

Metal1 and Metal2 tracks
------------------------

Metal1 runs horizontally and Metal2 vertically. Because the Metal2 offset is half a site,
every Metal2 track sits on a site centre, and a cell flipped about Y keeps its crossings on
the grid. The kit's technology LEF puts its Metal2 tracks at offset 0, so the pins land on the
router's tracks only when the block flow sets the Metal2 offset itself
(``make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48``, and the same for Metal4). Every block flow
of the library must do so.

=======  ==========  =====  =================  ===========================================
Layer    Direction   Pitch  Positions          Use
=======  ==========  =====  =================  ===========================================
Metal1   horizontal  0.42   y = 0.42 k         k = 0 and 7 carry the rails, 1 to 6 signals
Metal2   vertical    0.48   x = 0.24 + 0.48 k  pin landings, one per site
=======  ==========  =====  =================  ===========================================

Rails
-----

Both rails are Metal1, 0.26 um wide and centred on the cell edge, so each cell draws half of
each rail. The width was chosen from pin access rather than from the wire itself. A Via1 pad
on track 1 is 0.21 um tall (see the next section), so its lower edge is at 0.42 - 0.105 =
0.315 um. M1.b (0.18 um) then puts the rail's upper edge at 0.135 um at most, and the rail
may be at most 0.27 um wide. Track 6 against the VDD rail is the mirror image. We take
0.26 um. A 0.28 um rail would leave 0.175 um to a via pad on track 1, under M1.b.

==============  =====  ===========================================================
Value           um     Rests on (SG13G2 Layout Rules, section 5.16)
==============  =====  ===========================================================
Width           0.26   chosen below the bound
Bound           0.27   2 x (0.42 - 0.105 - M1.b), M1.b = 0.18
Least width     0.16   M1.a
==============  =====  ===========================================================

Pin access
----------

Every pin is Metal1 with at least one Via1 landing where a signal track (1 to 6) crosses a
Metal2 track. The Via1 cut is 0.19 um square (V1.a). Its Metal1 pad takes V1.c (0.01 um) on
the sides and V1.c1 (0.05 um) on the end caps, which gives the kit's 0.29 x 0.21 um pad
(SG13G2 Layout Rules, section 5.19).

==========  ====================  ===================================================
Kit via     Metal1 pad            Where it lands
==========  ====================  ===================================================
Via1_XX     0.29 along the track  every crossing of tracks 1 to 6
            0.21 across it
Via1_YX     0.21 along the track  tracks 2 to 5, with no Metal1 on the neighbouring
            0.29 across it        tracks within 0.18 um of the pad
==========  ====================  ===================================================

Via1_XX pads at every crossing keep 0.21 um between tracks (0.42 - 0.21) and 0.19 um along
a track (0.48 - 0.29), both above M1.b, and their cuts stay 0.23 um and 0.29 um apart, above
V1.b (0.22 um). Via1_YX stands 0.145 um above and below the track centre. On track 1 it comes
within 0.145 um of the rail, under M1.b, so tracks 1 and 6 take only Via1_XX. Against a pad or
wire on a neighbouring track it leaves 0.17 um, so it is used only where those tracks are
clear. Note that a bare pad (0.061 um²) is under M1.d (0.09 um²), so a pin's Metal1 is always
larger than its landing. A 0.21 um wide pin needs at least 0.43 um of length, for example.

NWell and pSD
-------------

NWell covers the full cell width from y = 1.47 um to the top edge, and the FS row above
continues it. It also runs 0.31 um (NW.c) past the left, right and top edges, so a cell
checked on its own still encloses its P devices. Neighbours and the mirrored row overlap
that overhang with NWell of the same net. pSD covers the P devices over the same span, from the NWell edge to the top
edge, at full width. Only TAP cuts pSD back, because its NWell half holds the n+ tie.

============  =====  =============================================================
Edge          um     Rests on (SG13G2 Layout Rules, sections 5.1 and 5.10)
============  =====  =============================================================
NWell bottom  1.47   NW.d (0.31) above the N top and NW.c (0.31) below the P bottom
pSD bottom    1.47   the NWell edge. pSD.c (0.18) and pSD.i (0.30) to the P diffusion,
                     pSD.d (0.18) and pSD.j (0.30) to the N diffusion
pSD top       2.94   the top edge, where the next row's pSD continues it
============  =====  =============================================================

The NWell edge may lie anywhere from 1.35 um to 1.59 um, and 1.47 um is the middle of that
band, which leaves 0.43 um to each diffusion. The gates end at the diffusion edges, so the
pSD enclosure of a PFET gate (pSD.i) and the pSD space to an NFET gate (pSD.j) are the same
0.43 um and hold as well.

Every diffusion keeps 0.18 um from the left and right cell edges. For P devices this is pSD.c,
because a cell's own pSD ends at its side edges and a cell checked on its own must still
enclose its P diffusion there. For N devices it is pSD.d, because TAP carries the pSD of its
substrate tie out to both side edges, right beside a neighbour's N diffusion. Half of Act.b
(0.105 um) between abutted cells is then met with room, and gates stand at least Act.c
(0.23 um) further in, 0.41 um from the edge, clear of pSD.i and pSD.j.

Device limits
-------------

Gate contacts sit on tracks 3 and 4 (y = 1.26 um and 1.68 um), between the N and P devices.
The device widths are bounded by these contacts, by the gate end caps at the VSS rail and by
the cell's own pSD edge at the VDD rail.

=============  =====  ===================================================================
Limit          um     Rests on (SG13G2 Layout Rules, sections 5.5, 5.8, 5.10 and 5.14)
=============  =====  ===================================================================
N bottom       0.27   Gat.c (0.18) + half of Gat.b (0.09) from the shared VSS rail
N top          1.04   Cont on track 3 starts at 1.18 (Cnt.a 0.16), less Cnt.e (0.14)
P bottom       1.90   Cont on track 4 ends at 1.76, plus Cnt.e
P top          2.64   pSD.i (0.30) below the cell's own pSD edge at 2.94
N widest       0.77   1.04 - 0.27
P widest       0.74   2.64 - 1.90
Narrowest      0.15   Act.a
Gate length    0.13   Gat.a
Edge margin    0.18   pSD.c, from the left and right cell edges
=============  =====  ===================================================================

The GatPoly landing around a gate contact (Cnt.d, 0.07 um) ends 0.07 um from either
diffusion, which is exactly Gat.d, so Gat.d gives the same N top and P bottom as Cnt.e.

At the rails, half of Act.b would allow wider devices, but the gate's end cap binds first. A
gate reaches Gat.c beyond its diffusion, and the mirrored row's gate does the same from the
other side, so each must stop half of Gat.b short of the shared rail's centre line. At the
top edge the end cap alone would allow more as well, but a cell's own pSD ends there, and a
cell checked on its own must still enclose its PFET gates by pSD.i. In a placed row the next
row's pSD continues across the VDD rail, so the block itself would allow a wider P device.
Each cell's own range of device widths is given in ``doc/cells.rst``.

Taps
----

Logic cells have no ties. TAP ties NWell to VDD and the substrate to VSS. LU.a and LU.b allow
20 um from any device diffusion to its tie (SG13G2 Layout Rules, section 7.2.2), and the
block keeps every device within 17.5 um of a tie in a row that shares its well.

TAP is three sites (1.44 um) wide. Both ties sit in the middle of the cell, 0.49 um from
each side edge (edge_x plus pSD.a). The NWell tie sits in an opening of the pSD that runs
down to the NWell edge, and the pSD that is left round it keeps pSD.a (0.31 um) on both sides
and above. The substrate tie has its own pSD from 0.155 um to 1.16 um, which keeps pSD.b
(0.31 um) from the upper pSD and from a mirrored TAP's pSD across the shared VSS rail, and
pSD.j (0.30 um) from the NFET gates of the mirrored row. Two sites are not enough. The
narrowest NWell tie (0.30 um, one Cont with Cnt.c on both sides) needs a pSD opening of 0.36 um
(pSD.d1, 0.03 um, on each side), and in 0.96 um that leaves 0.30 um of pSD beside the opening,
under pSD.a (0.31 um).

=================  =====  ==================================
Value              um     Rests on
=================  =====  ==================================
Rule distance      20.0   the lesser of LU.a and LU.b
Largest distance   17.5   the block's own margin under it
=================  =====  ==================================

Checks
------

``python3 -m cadmux.template_check`` rebuilds every value above from the rule table and
prints one line per violation, naming the rule. It exits 0 when the template holds, 1 on any
violation and 2 when the template or the rule table is missing, can't be read, lacks a value
or holds a value that is not a number. Values are compared within 0.5 nm, so a value exactly
at its limit passes. ``tests/test_template.py`` runs it on the committed files and has a case
just past each limit, which must fail with that limit's own message.

This arithmetic is what pins the rail width and the via pad clearances. The project runs no
DRC deck of its own. Real Via1 landings are judged by ``signoff``'s DRC of the routed block
(``doc/block.rst``), which passes with landings on tracks 1 to 5. No router landing on track 6
has been judged yet.
