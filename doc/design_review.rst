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
       pad of a Via1 on track 1 and M1.b, not from a bare 0.16 um wire as first planned.
     - ``tests/test_template_drc.py`` places a Via1_XX pad at every crossing of Metal1
       tracks 1 to 6 with the Metal2 grid and a Via1_YX pad at every crossing of tracks 2
       to 5, in abutted N and FS rows, and runs the kit's KLayout DRC deck on it. A copy
       with 0.28 um rails and a copy with Via1_YX pads on track 1 must both fail M1.b.
       ``tests/test_template.py`` rebuilds the rail bound from the rule table. The first
       run of the test cell showed that a Via1_YX pad (0.29 um across the track) on track
       1 or 6 leaves only 0.145 um to a 0.26 um rail, so Via1_YX lands on tracks 2 to 5
       only, and pins on tracks 1 and 6 use Via1_XX.
     - Fixed
   * - R2
     - A P device 0.95 um wide reaches y = 2.85 um and leaves 0.18 um to the P diffusion
       of the mirrored row, below Act.b (0.21 um). NW.c and NW.d, which the plan first
       used, are not the binding rules.
     - Medium
     - Cnt.e (0.14 um) beside the gate contacts on tracks 3 and 4 ends the N diffusion at
       1.04 um and starts the P diffusion at 1.90 um. The layout showed a tighter limit
       than the plan's 0.93 um. A gate's end cap (Gat.c, 0.18 um) plus half of Gat.b
       (0.09 um) from the shared rail puts the N diffusion's lower edge at 0.27 um, so N
       devices are limited to 0.77 um. At the top edge pSD.i (0.30 um between a PFET gate
       and the end of the cell's pSD) binds first and ends the P diffusion at 2.64 um, so
       P devices are limited to 0.74 um. The values and their derivations are kept in
       ``tech/template.toml``.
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
     - The DET-FF topology study (``doc/detff_topology.rst``) and its transient bench at
       tt 1.2 V, ss 1.08 V and 125 C, and tt 0.6 V.
     - Open
   * - R4
     - The middle net of a two-high stack (the NAND for CTN at CLK = 0, D = 0) has no path
       to either rail in a reachable state. The first definition of the floating-node
       check would report it in every clean cell, the kit's sg13g2_nand2_1 included.
     - Medium
     - A net is reported only when it floats in a reachable state and reaches a
       transistor gate or a cell port. Nets inside a series stack are exempt by their
       structure, never by their name.
     - The floating-node check's tests (a two-high NAND passes, a latch without its
       keeper fails, the clean DETFF_X1 passes, the pull-up fault names SCP at CLK = 1,
       D = 1) and its runs on INV_X1, EINV_X1, MUX2_X1 and the extracted sg13g2_nand2_1.
     - Open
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
     - The routed block's flow on empty cores about 36 um and 80 um wide, whose GDS must
       pass the kit's deck with the latch-up rules.
     - Open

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
     - Open, listed in ``signoff/pending``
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
