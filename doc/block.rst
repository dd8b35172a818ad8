Routed block
============

The routed block places and routes the row cells drawn so far in a real block, so that the
Metal2 track offset, the tap setting and the pins' Via1 access are proven in the kit's DRC
and LVS before DETFF_X1 is drawn on the same template. It uses INV_X1, EINV_X1 and MUX2_X1
from a hand-written netlist, and TAP, FILL1 and FILL2 from the flow. Once DETFF_X1 is drawn,
the block takes flip-flop instances and later grows into det_shift.

``make block`` runs the flow three times, each in its own folder under ``build/block/``:
the block itself (``row_block``) and two empty cores of taps and fill only (``empty_36`` and
``empty_80``). Each run writes ``final.odb``, ``final.def`` and ``flow.log``, a GDS merged
from the cells' own GDS (``final.gds``), and the tie-distance report (``ties.txt``). The
block's run also writes its Via1 landing count (``landings.txt``).

Netlist
-------

``block/row_block.v`` has 71 instances and 24 ports.

=======================================  ==========================================================
Group                                    Instances
=======================================  ==========================================================
Inverter chain from ``d[0]``             10 INV_X1
Fan-out tree from ``d[1]``               one net of fan-out 3 and three of fan-out 4, 16 INV_X1
MUX2_X1 trees                            8-to-1 over the tree's leaves, two 4-to-1 trees and an
                                         output mux, 14 MUX2_X1, selects of fan-out up to 8
Tri-state bus                            4 EINV_X1 with their own ``en_n`` bits, read by 2 INV_X1
Fan-out from the bus                     5 INV_X1 (one net of fan-out 4)
Alternating stages from ``d[6]``         6 INV_X1 and 6 MUX2_X1, each mux taking ``d[7]``
Second chain from the stages' middle     8 INV_X1
=======================================  ==========================================================

Flow
----

``block/flow.tcl`` is plain OpenROAD Tcl, and make passes its settings through the
environment. It runs with one thread and seed 1 (``BLOCK_THREADS`` and ``BLOCK_SEED`` change
them), and every limit in it is a count.

=================  ==========================================  ====================================
Step               Setting                                     Reason
=================  ==========================================  ====================================
Floorplan          CadmuxSite, core 84 sites (40.32 um) wide,  at least 40 um wide, so that rows
                   rows for 65% of the core, rounded up to an  hold interior taps; rows pair up on
                   even number                                 a shared NWell
Tracks             Metal2 and Metal4 at x offset 0.24 um,      the template's pin grid (site
                   pitch 0.48 um; the other layers as the      centres). A routing trial with the
                   kit's technology LEF gives them             kit's offset of 0 put every Via1
                                                               off-track
Taps               ``tapcell -distance 17``, TAP also as the   see below
                   end cap of every row
Power grid         Metal1 rails of 0.26 um on the cells'       without straps LVS finds VDD in
                   rails, Metal4 straps 1.2 um wide every      one piece per row pair; the grid's
                   19.2 um, joined to the rails by via         pins are on Metal4
                   stacks
Placement          global placement at the utilisation plus    a little slack for the legaliser;
                   5%, detailed placement, then                fill closes every gap, so wells and
                   ``filler_placement FILL2 FILL1``            rails run through
Routing            Metal2 to Metal5, global route, then        the flow stops with an error if a
                   detailed route with at most 64 iterations   violation is left or a net is open
GDS                ``block/merge_gds.py`` reads the DEF in     a macro with no GDS, or a GDS cell
                   KLayout with the kit's layer map and puts   that no instance uses, is an error
                   each cell's own GDS in place of its
                   abstract
=================  ==========================================  ====================================

OpenROAD's ``tapcell`` takes ``-distance`` as the half-pitch of a checkerboard, so taps
inside one row stand about twice that distance apart, and the neighbouring row of the pair
takes the places in between. ``-distance 17.5`` would snap to 36 sites, so the flow passes 17,
which gives taps 33.12 um apart within a row, offset by half that in the row that shares the
NWell, with a TAP at both ends of every row.

Tie distance
------------

LU.a and LU.b of the SG13G2 Layout Rules (section 7.2.2) allow 20 um from any P+ diffusion in
NWell to an NWell tie, and from any N+ diffusion to a substrate tie. The library keeps 17.5 um
(``tech/template.toml``). ``python -m cadmux.ties`` reads the placed
DEF, the LEF sizes and each cell's Activ, pSD and NWell from its GDS, and sorts every Activ
shape by those layers. Rows alternate N and FS, so an N row and the FS row right above it
meet at their VDD edge and share one NWell. A P+ diffusion therefore counts the NWell ties of
its own row and of that paired row only, while an N+ diffusion counts the substrate ties of
every row, because the substrate is common. A measurement over one row alone would see the
33.12 um spacing of that row's own taps and report about half of it, which is not the distance
that LU.a judges.

Two figures are reported. ``devices`` is the largest distance from any point of a placed
device diffusion to its nearest counting tie. ``sites`` puts the template's N and P diffusion
bands across every site that no TAP covers, so it tells where a device could still be placed,
and it is the figure that an empty core can have. The tool exits 1 when either figure is over
17.5 um and 2 on any input it can't read. ``tests/test_ties.py`` holds it to a placement
worked by hand, a case on each side of 17.5 um, and two rows with unequal worst distances in
both orders.

Empty cores
-----------

The same flow runs with no netlist on cores of 75 sites (36.00 um) and 167 sites (80.16 um),
both of eight rows, where it places only taps and fill. These are the cores on which the first
tap setting of the plan (``-distance 35`` with no end taps) left a device about 33 um from a
tie. Their tie-distance reports must hold, and ``make block`` fails if they don't.

Their GDS is written, but CI runs no DRC on it. ``signoff``'s routed check judges a block
only when it uses every row cell of its configuration, so an empty core can't stand in
``signoff/row_block.toml``. A configuration of TAP, FILL1 and FILL2 alone can't pass whole,
because ``signoff``'s logic check ends in an error when it has nothing to judge (design review
R14 met the same with via-pad arrays). The project runs no DRC deck of its own, so the latch-up
rules are judged by ``signoff`` on the routed block, and on the empty cores only by the
tie-distance report.

Sign-off
--------

``signoff/row_block.toml`` lists the drawn row cells and the block's ``[routed]`` section, and
judges layout only, so it includes no locked limits. It gives the library's two corners so
that its logic check runs as in ``signoff/cadmux.toml``. Its routed check must pass, which
means the block uses every listed cell as it is now drawn, its GDS is clean in the kit's DRC
deck with the latch-up rules, and LVS matches it to the database. Its liberty and arcs items
stay pending until the characteriser writes Liberty. ``signoff/cadmux.toml`` can't judge this
block, because it lists DETFF_X1, which has no layout yet, so ``cadmux:routed`` stays pending
until the block uses DETFF_X1.

``python -m cadmux.landings`` takes every Via1 cut of the block's GDS into the frame of the
placed cell under it and counts the cuts by that cell's own Metal1 track, so a landing in an FS
row is counted on the cell's track and not on the row's. It also counts the cuts that miss a
Metal2 track at a site centre.

Results
-------

The figures below come from ``make block-runs`` at commit fc842ed on 2026-12-20, and from
``signoff run signoff/row_block.toml`` on the block it built.

=======================================  ================================================
Figure                                   row_block
=======================================  ================================================
Instances                                71 logic cells (47 INV_X1, 20 MUX2_X1, 4 EINV_X1),
                                         26 TAP (16 at row ends), 128 fill (101 FILL2,
                                         27 FILL1)
Core                                     40.32 x 23.52 um, 8 rows of 84 sites
Utilisation                              65.9% with taps, 54.3% logic cells alone
Detailed routing                         3 iterations, with 3, 1 and 0 violations left
Pin access                               186 pins, 84 access points generated, 70 valid
                                         via access points, no pin without access
Via1 landings by cell track              1: 1, 2: 67, 3: 77, 4: 9, 5: 32, 6: 0, and 54 on
                                         the rails; none off a Metal2 track
Largest tie distance                     8.23 um (devices and sites), limit 17.5 um
Flow time                                0.12 core-minutes (7.1 s, one thread)
``signoff`` routed                       passed: every cell used as drawn, KLayout DRC
                                         with no violation, LVS with 366 devices matched
=======================================  ================================================

Both empty cores reach a largest tie distance of 8.23 um over their free sites (26 and 36
taps), and each flow run takes under 0.4 s of CPU time. The whole ``make block-runs``, with the
GDS merges and the reports, took 12.7 s of wall time and 12.7 CPU seconds.

The router landed Via1 on tracks 1 to 5 and never on track 6. The only pin that offers a
landing on track 6 is EINV_X1's EN_N, whose other landings on track 4 the router preferred. So
the kit's DRC has judged a real landing next to the VSS rail (track 1) but not yet one next to
the VDD rail (track 6), and that stays open in ``signoff/pending``.
