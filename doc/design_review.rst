Design review
=============

The library's plan was examined against the specification before any cell was drawn,
looking for cases that fail in normal operation, at limits and mode changes, and against
the CI budgets. Each finding was shown with a concrete case, and the table gives the fix
taken and the test or run that covers it. Rule names are those of the SG13G2 Layout Rules
(Rev. 0.4).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 24 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - With 0.28 um rails, a Via1 pad on track 1 spans y = 0.315 to 0.525 um and sits
       0.175 um from the rail edge, below M1.b (0.18 um). The kit's DRC deck flags it.
     - High
     - The rails are 0.26 um wide. Their bound of 0.27 um follows from the 0.21 um Metal1
       pad of a Via1 on track 1 and M1.b, not from a bare 0.16 um wire as first planned. A
       Via1_YX pad (0.29 um across the track) on track 1 or 6 would leave 0.145 um to the
       rail, so Via1_YX lands on tracks 2 to 5 only, and pins on tracks 1 and 6 use Via1_XX.
     - The template check's arithmetic pins the rail bound and every via pad clearance.
       ``tests/test_template.py`` fails a case just past each (among them a 0.28 um rail
       and a Via1_YX pad on track 1 or 6). Real Via1 landings are judged by ``signoff``'s
       DRC of the routed block (``doc/block.rst``), which passes. There the router landed
       Via1 on tracks 1 to 5 (``python -m cadmux.landings``) and none on track 6, whose
       only offer is EINV_X1's EN_N, so a landing beside the VDD rail stands in
       ``signoff/pending`` as ``review:R1``.
     - Fixed, track 6 open
   * - R2
     - A P device 0.95 um wide reaches y = 2.85 um and leaves 0.18 um to the P diffusion
       of the mirrored row, below Act.b (0.21 um). NW.c and NW.d, which the plan first
       used, are not the binding rules.
     - Medium
     - Cnt.e beside the gate contacts on tracks 3 and 4 bounds both diffusions between
       the rails. At the VSS rail a gate's end cap binds before Act.b, and at the top edge
       pSD.i binds, which gives tighter limits than the plan's 0.93 um. The limits and what
       each rests on are in the device limits table of ``doc/template.rst``.
     - ``tests/test_template.py`` rebuilds every clearance of the template from the rule
       table and fails a case just past each limit.
     - Fixed
   * - R3
     - With the trigger gates fed from D, a rising edge with D = 0 and a stored 1 leaves
       CTN at 1, so both output stages drive QB for 80 to 460 ps at about 57 uA (tt,
       1.2 V). A keeper gated by CTN stalls DCP near 0.24 V and loses the write, or
       completes it only through leakage after 100 ns or more.
     - High
     - The topology study tries the reading of the paper's text first (NAND fed from DCN,
       NOR from DCP), then the reading fed from D, and keeps the first that passes.
       Contention is checked at switch level in the transitional states and by transient.
       A local inverted clock is allowed only as a recorded departure, counted against
       the area goal before layout.
     - The topology study (``doc/detff_topology.rst``) kept the text's reading with no
       inverted clock. The switch-level check finds no contention in any reachable state
       or unit-delay step (``tests/test_switch.py``). The ``detff`` bench rows at tt 1.2 V,
       ss 1.08 V and 125 C, and tt 0.6 V are met on the schematic in ``signoff run``, and a
       variant with crossed output enables fails the overlap and crowbar rows
       (``tests/test_detff_study.py``). The rows on the extracted cell wait for its layout,
       listed as ``cadmux:spec:detff_*``.
     - Fixed on the schematic, layout pending
   * - R4
     - The middle net of a two-high stack (the NAND for CTN at CLK = 0, D = 0) has no path
       to either rail in a reachable state. The first definition of the floating-node
       check would report it in every clean cell, the kit's sg13g2_nand2_1 included.
     - Medium
     - A net is reported only when it floats in a reachable state and reaches a
       transistor gate or a cell port. Nets inside a series stack are exempt by their
       structure, never by their name.
     - ``tests/test_switch.py``: a two-high NAND passes, a latch without its keeper fails,
       DETFF_X1 passes with its gaps accepted, and the copy without the CTN pull-up floats
       SCP at CLK = 1, D = 0 with a stored 0. That is the state of the reading kept; the D = 1
       of this finding belonged to the reading fed from D. INV_X1, EINV_X1 (Y three-state)
       and the kit's sg13g2_nand2_1 from its CDL pass, and every later cell's CDL is run too.
       Runs on extracted netlists wait for the DETFF_X1 layout
       (``release1:DETFF_X1:switch_extracted``).
     - Fixed, extracted runs pending
   * - R5
     - Mismatch is drawn only in the kit's mismatch sections (mos_tt_mismatch and the
       like). A runner that loads the plain tt section, or loops samples in one process
       after a reset, gives identical samples and still passes a cross-check of one seed.
     - High
     - Every sample is its own ngspice process. It loads the corner's mismatch section
       and sets ``.option seed=N`` before the netlist, and its seed is recorded.
     - The mismatch sampling check. At one point 100 seeds of a 0.42/0.13 um NMOS and a
       0.60/0.13 um PMOS give a threshold spread within 25% of 16.7 mV and 7.9 mV, every
       sample differs, and runner copies with the plain tt section or a loop after a
       reset must fail.
     - Open
   * - R6
     - Dropping the falling-edge arc from the built Liberty also leaves the committed
       Verilog's negedge specify path without a table, so the fault fails whether or not
       the missing arc itself is seen. A later bug that drops the arc and regenerates the
       Verilog would pass.
     - Medium
     - The fault's build regenerates the specify blocks from the patched Liberty, and the
       fault is pinned to the missing-arc item. The project's DET arc completeness check
       stays until a pinned run shows ``signoff`` catching the missing arc.
     - The pinned falling-edge arc fault, and a copy that drops the rising-edge arc
       instead. Both must fail on the missing arc.
     - Open
   * - R7
     - The first CI budget assumed 8 cores. On 2 cores the parallel steps take four times
       as long, so characterisation alone takes 40 minutes and the whole run 78 to 97
       minutes, past the 60 minute limit.
     - High
     - Two cores are the design point, with at most 50 minutes of wall time (about 100
       core-minutes). Each step has a budget in core-minutes, a fault build remakes only
       what its patch touches, and transient counts are printed and bounded by a test.
     - ``.ci/run`` on a clean checkout pinned to two cores (``taskset -c 0,1``), with the
       time of every step kept. The run means little until characterisation, the block
       and the faults are in CI.
     - Open
   * - R8
     - Setup and hold tables of 7 x 7 on both edges, bisected to 0.5 ps, cost about 4,700
       transients a corner. At 0.4 to 1 s each that is 31 to 78 core-minutes a corner,
       more than the whole characterisation step.
     - High
     - Constraint tables are 3 x 3 in data and clock slew, bisected to a 1 ps stop with
       each bracket started from its neighbour's result. One grid point is the unit of
       work.
     - ``make lib`` pinned to two cores prints its transient count and time per corner,
       and a test bounds the planned count.
     - Open
   * - R9
     - At a healthy point all 32 samples report 0 failures, and ``signoff`` refuses a spec
       row whose samples all print the same value. The CI Monte Carlo rows could never
       run.
     - High
     - Each sample also prints its slowest clock-to-Q and smallest storage-node margin,
       and the rows bind those beside the count. One CI point sits near the measured
       Vmin. The documents state that 32 clean samples only bound the failure rate below
       about 9%.
     - ``signoff run --only spec`` reports both CI rows as passing, not as unable to run.
     - Open
   * - R10
     - The full grid (357 points, 2 designs, 200 samples of 2.5 to 3 s) needs 120 to 170
       core-hours. Stopping each point at its first failure leaves no count above 1 for
       the verdict.
     - Medium
     - Each temperature column walks down from 1.20 V with 50 samples and stops one step
       past the first failing point. The boundary points and the verdict's VDD then run
       with the full count (1000 by default) and count every failure, about 10
       core-hours in all. The paper's 10,000 samples a point are not repeated, and the
       stated confidence says so. The shmoo bench and the full run are separate steps.
     - ``make shmoo SAMPLES=8`` prints its run count and core-hours, and the verdict's
       tests run on count files at the limit and one past it.
     - Open
   * - R11
     - OpenROAD's ``tapcell -distance 35`` sets the half-pitch of a checkerboard. On a
       36 um core the first tap of each row lands at 34.56 um and odd interior rows get
       none, so a device near a row's start is about 33 um from a tie and LU.b fails.
     - Medium
     - The block passes ``-distance 17.5`` or less, places a tap at both ends of every
       row, and reports the largest device-to-tie distance it produced. Every device must
       be within 17.5 um of a tie in a row that shares its well.
     - ``block/flow.tcl`` passes ``-distance 17`` and places TAP at both ends of every row.
       ``python -m cadmux.ties`` reports 8.23 um as the largest distance on the routed block
       and on empty cores 36 um and 80 um wide (``doc/block.rst``), and
       ``tests/test_ties.py`` has a case on each side of 17.5 um. The block's DRC with the
       latch-up rules passes in ``signoff``'s routed check. The empty cores' GDS gets no
       DRC, because a configuration of taps and fill alone can't pass ``signoff`` whole.
     - Fixed

Second round
------------

The plan was read again after the first cells, a routing trial and a comparison with the kit's
cells had changed it (column placer, drive sizing, via-pad arrays, Metal2 offset, tap setting,
order of work). These findings cover the changed plan. Their figures come from that reading's
own short ngspice and ``signoff`` runs, and none of those runs was repeated for this table.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 24 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R12
     - At tt, INV_X1 with P 0.74 um and N 0.42 um has 4.17 kOhm on the rising edge. One
       tri-state stack at the template's limits (two P devices of 0.74 um in series) has
       2.10 times that (2.12 at ss). Two P fingers reach 1.06 times, but need 2.45 um of
       Activ, and 5 sites leave 2.19 um.
     - High
     - EINV_X1 takes 6 sites, with its P stack in two fingers and its N stack at 0.70 um.
     - The ``[[spec]]`` rows ``einv_rise_ratio`` and ``einv_fall_ratio`` of the drive bench
       (``benches/drive.sp``), at tt and ss on the extracted netlists, and ``mux_rise_ratio``
       and ``mux_fall_ratio`` of the same bench for MUX2_X1.
     - Fixed
   * - R13
     - A device current probe works on the schematic and fails on the extracted netlist,
       whose devices are renamed. Four extracted INV_X1 are 6.4% slower than their
       schematic, so a 5% bound against a copy with an ideal handover fails on wiring
       alone. Bench rows for a cell with no layout fail unless its ``[[cell]]`` has
       ``layout = ""``.
     - High
     - Overlap of the DET-FF output stages is judged from their gate nets' voltages and the
       crowbar charge per edge drawn from VDD. The ideal-handover comparison is a schematic
       result of the topology study. DETFF_X1 has ``layout = ""`` until its layout exists.
     - The ``detff`` bench rows judge the stages by their gate nets and the crowbar
       charge, and are met on the schematic while DETFF_X1 has ``layout = ""``. The
       ideal-handover comparison in ``doc/detff_topology.rst`` is within 3.3% on the
       schematic. The rows on the extracted cell are listed as ``cadmux:spec:detff_*``.
     - Fixed on the schematic, layout pending
   * - R14
     - Deviceless via-pad arrays as cells of their own configuration pass drc, lvs, pex and
       lef, and logic ends in ERROR because it has nothing to judge. A bench standing in for
       logic judged nothing about via landings.
     - Medium
     - The arrays and the project's own DRC runner are removed. The template check's
       arithmetic pins the rail and pad limits, and the routed block's DRC judges real via
       landings.
     - The cases just past each limit in ``tests/test_template.py``, and the routed block,
       listed as ``release1:block:row_cells``.
     - Fixed, block pending
   * - R15
     - The routed block came after DETFF_X1, so a flaw in the Metal2 offset or the tap
       setting would have been found only after the 40-transistor cell was drawn on them.
     - Medium
     - A routed block of the row cells drawn so far, with the two empty cores, comes before
       the DETFF_X1 layout, and grows into det_shift later.
     - ``signoff``'s routed check passes on the block of INV_X1, EINV_X1, MUX2_X1, TAP,
       FILL1 and FILL2 in ``signoff/row_block.toml`` (``doc/block.rst``).
     - Fixed
   * - R16
     - Install, the block's place and route and pytest each run on one core and in series,
       so the budget's 96 core-minutes give at least 54.5 wall minutes on 2 cores, over the
       plan's own cap. The release 3 Monte Carlo rows had no line in the budget.
     - Medium
     - The budget is kept in wall minutes per step with its parallelism. Single-core steps
       run beside the characteriser's pool, pytest runs with two workers, and the whole
       ``signoff run`` stays under 30 core-minutes.
     - ``.ci/run`` pinned to two cores, with its step times in the closing note of each
       issue that adds a CI step. The parallel steps are listed as ``review:R16`` until the
       characteriser exists.
     - Open

Third round
-----------

The plan was read once more before DETFF_X1 was sized and drawn, after it gained the sizing
against sg13g2_dfrbp_1, the energy bound, in-cell Metal2, the two-ff Liberty and the
switch-level bench. The rows below are the findings that the sizing covers. R17, R19, R20,
R21 and R25 belong to parts not built yet and join this table with them. The failing cases
quote the figures of that reading's own short runs. On the benches built since, with the
wiring estimate, the minimum sizes give a ``tcq_ratio`` of 1.365 and an ``energy_ratio`` of
0.616 at tt (``doc/detff_topology.rst``, Sizing).

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 24 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R18
     - A schematic sized to 0.88 of the extracted sg13g2_dfrbp_1 lands near 0.94 once drawn,
       because extraction slowed four inverters by 6.4% before the in-cell Metal2 on CTN, CTP
       and QB is counted. The 0.9 row would then fail after layout and force a redraw.
     - Medium
     - The schematic is sized to at most 0.84, with its long nets loaded by the wiring
       estimate of its column plan (R24), and the ratio of extracted to schematic
       clock-to-Q is recorded once the cell is drawn.
     - The ``tcq_ratio`` row of ``signoff/cadmux.toml``, on the schematic now and on the
       extracted cell later. The sized schematic gives 1.063 at tt and 1.070 at ss with the
       wiring estimate (``doc/detff_topology.rst``, Sizing), over both 0.84 and 0.9, so the
       row is pending with three recorded attempts as ``out_of_reach``.
     - Open
   * - R22
     - The pending row ``cadmux:spec:detff_*`` also matched ``detff_crowbar/schematic``. A
       sized schematic with 7.2 fC of crowbar (limit 5) would have ended in SIGNOFF OPEN, and
       CI would have stayed green.
     - High
     - ``signoff/pending`` names each spec item that waits for the layout (``ROW``), and no
       row names a ``ROW/schematic`` item except ``tcq_ratio/schematic``, which is out of
       reach with its figures.
     - ``signoff run signoff/cadmux.toml`` judges every ``ROW/schematic`` item of the sized
       schematic in CI, so a row that the schematic misses fails the run.
     - Fixed
   * - R23
     - At minimum sizes the schematic took about 0.56 of dfrbp_1's energy per bit with
       clock-to-Q at 1.27 times, a trial that reached 0.8 in clock-to-Q took about 1.0 in
       energy, and even ideal triggers reach only about 0.8. Bounds of 0.9 and 0.6 together
       left a row pending for good.
     - High
     - Energy binds. The ``energy_ratio`` row has a limit of 0.7 (the library aims for 0.6),
       and a sizing is taken only at 0.65 or less with the wiring estimate. ``tcq_ratio``
       at most 0.9 is reached within that or stays pending with three recorded attempts.
     - The candidate table of ``doc/detff_topology.rst`` (Sizing), from
       ``python -m cadmux.detff_sizing`` at 30adda2: 39 candidates, and the chosen one at
       0.592 of dfrbp_1's energy per bit. Its ``energy_ratio/schematic`` item passes in
       ``signoff run``.
     - Fixed
   * - R24
     - A 0.2 um Metal2 CLK trunk across 24 to 29 sites adds about 0.9 fF to a CLK pin near
       8 fF (+11%) before vias and coupling, and CTN and CTP get trunks too, so a schematic
       at 0.55 of dfrbp_1's energy leaves no room for 0.6 after extraction.
     - Medium
     - The three DETFF_X1 decks load CLK, D, CTN, CTP, QB, DCN, DCP, SCP and SCN with
       capacitors from the column plan's trunks at 0.1125 fF/um (Metal2 over Metal1, by
       the kit's Magic extraction rules). The extracted cell replaces the estimate.
     - ``tests/test_detff_plan.py`` holds each deck's capacitors to
       ``python -m cadmux.cells.detff``. The rows on the extracted cell follow the layout.
     - Fixed
   * - R26
     - Reused over supply at 100 Mbit/s, the energy bench would still print an energy per
       bit near 0.5 V, where clock-to-Q passes the 10 ns bit time and bits are lost, so the
       failing cell would look cheaper.
     - Medium
     - The energy bench compares each cell's Q with D delayed by 8 ns, in a 100 ps window
       per bit, and counts the wrong bits. The rows ``energy_wrong_detff`` and
       ``energy_wrong_dfrbp`` bind both counts at 0. The clock-to-Q bench counts its wrong
       edges the same way (``tcq_wrong_detff``, ``tcq_wrong_dfrbp``).
     - ``tests/test_detff_energy.py``: a bit dropped by either cell counts exactly 1, also at
       the first and last judged bit. The four rows pass on the sized schematic in
       ``signoff run``.
     - Fixed

Later reading of the plan
-------------------------

A second reading of the plan found three more cases in the DET-FF and its shmoo. They
follow from the cell's operation and have not been simulated, because neither part
exists yet. Each sets a rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - ID
     - Case
     - Rule
     - State
   * - L1
     - DETFF_X1 has no minimum clock pulse width. With CLK low, the upper latch holding 0
       and D high, the lower latch holds 1. CLK rises (Q goes to 1 and the upper latch
       starts to take the 1) and falls again before that write is done, so Q returns to
       0 although D stayed 1 and setup and hold were met.
     - The minimum high and low CLK pulse widths are measured at each corner, with D
       stable and opposite to the old bit of the latch that opens. Both go to Liberty as
       min_pulse_width, and the DET arc completeness check requires them.
     - Measured on the sized schematic (``doc/detff_topology.rst``: 97 and 83 ps at tt, 156
       and 132 ps at ss, each lost 30% shorter). Liberty is listed in ``signoff/pending``
   * - L2
     - Four checked edges after settling cannot make Q rise and fall at both clock edges.
       Changes of Q alternate in direction, so four changes at alternating edges put
       every rise on one edge and every fall on the other.
     - The sequence checks at least five edges after settling. For example, from Q = 0
       and a rising edge, D = 1, 0, 0, 1, 0 makes Q rise, fall, hold, rise and fall. The
       longer run time is counted in the shmoo budget.
     - Open, listed in ``signoff/pending``
   * - L3
     - A write that completes only through leakage passes the shmoo, because a sample
       fails only when Q is wrong at an edge and each phase at 1 kHz lasts 500 us.
     - A sample also fails when its slowest clock-to-Q exceeds a stated multiple of an
       INV_X1 delay simulated at the same VDD and temperature. That failure counts in the
       column walk and in the verdict.
     - Open, listed in ``signoff/pending``
