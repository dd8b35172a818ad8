DETFF_X1 topology
=================

DETFF_X1 is the library's static single-phase clocked dual-edge flip-flop (SSPC DET-FF): Q
takes D at both edges of CLK. Our copy of the paper has its text only, so the circuit below
is reconstructed from that text and then proved at switch level and by transient on the
1.2 V sg13_lv devices before any layout is drawn. The schematic is ``cells/DETFF_X1.cdl``.

The reading kept
----------------

The cell follows the paper's text. Its operation section fixes CTP as the NOR (it "cannot be 1
while CLK = 1") and CTN as the NAND, and its example "since CLK = 1, CTN = DCN" (with the
overbar lost) feeds the NAND from the internal node DCN. By symmetry the NOR is fed from DCP::

    CTP = NOR(CLK, DCP)        CTN = NAND(CLK, DCN)

This reading passed every check below, so the reading fed from D, which design review R3
showed to fight at every edge that changes Q, was not needed, and the cell has no local
inverted clock. It stays single-phase.

The upper latch samples while CLK = 1 and holds while CLK = 0. Its stacked input inverter
drives DCP = !D, with its P stack gated by CTP (always 0 while CLK = 1) and its N stack by
CLK. SCP comes from a tri-state inverter of DCP whose N enable is CTN, with a P device gated
by CTN that pulls SCP up while CTN = 0, so SCP = NAND(DCP, CTN) is static in every state.
When CLK falls, CTN goes to 1 and SCP becomes the sampled D. The lower latch is the mirror
image: it samples while CLK = 0 into DCN, and SCN = NOR(DCN, CTP). Each latch drives QB
through a stacked output inverter that conducts only while that latch holds, and Q is QB
buffered by an inverter, so the stacked stages never see the routed load.

The trick of the single-phase clock is in the holding side. While CLK = 0, CTP = !DCP is
the upper latch's own stored bit. It turns off the input stage's P stack once DCP is 0 and
keeps DCP at 0 through MN6, and while DCP is 1 the pull-up MP6-MP7 (CLK and SCP) holds it.
The lower latch does the same with CTN while CLK = 1. No device that holds a node is on
while the input stage of its latch writes that node, so no write has to overpower a keeper.

Netlist
-------

Every device has the minimum length of 0.13 um, and the widths are set stage by stage as
described in the section "Sizing against sg13g2_dfrbp_1". Stacks are listed from the rail,
"-" for series and "," for parallel, with each device's gate in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 26 8 33 33

   * - Stage
     - Output
     - Pull-up
     - Pull-down
   * - CTP trigger (NOR)
     - CTP
     - MP1 (DCP) - MP0 (CLK)
     - MN0 (CLK), MN1 (DCP)
   * - CTN trigger (NAND)
     - CTN
     - MP2 (CLK), MP3 (DCN)
     - MN3 (DCN) - MN2 (CLK)
   * - Upper input stage
     - DCP
     - MP4 (CTP) - MP5 (D)
     - MN5 (CLK) - MN4 (D)
   * - Upper keepers
     - DCP
     - MP6 (CLK) - MP7 (SCP)
     - MN6 (CTP)
   * - SCP tri-state inverter and pull-up
     - SCP
     - MP8 (DCP), MP9 (CTN)
     - MN8 (CTN) - MN7 (DCP)
   * - Upper output stage
     - QB
     - MP11 (SCP) - MP10 (CLK)
     - MN9 (SCP) - MN10 (CTP)
   * - Lower input stage
     - DCN
     - MP12 (CLK) - MP13 (D)
     - MN12 (CTN) - MN11 (D)
   * - Lower keepers
     - DCN
     - MP14 (CTN)
     - MN14 (CLK) - MN13 (SCN)
   * - SCN tri-state inverter and pull-down
     - SCN
     - MP15 (CTP) - MP16 (DCN)
     - MN15 (DCN), MN16 (CTP)
   * - Lower output stage
     - QB
     - MP18 (SCN) - MP17 (CTN)
     - MN17 (SCN) - MN18 (CLK)
   * - Output inverter
     - Q
     - MP19 (QB)
     - MN19 (QB)

The cell has 40 transistors, as many as the paper's: 4 in each trigger gate, 11 in each latch
(input stage, keepers and SCP or SCN gate), 4 in each output stage and 2 in the output
inverter.

Node drivers
------------

The table gives every internal node in each of the eight states of (CLK, D, stored bit),
where the stored bit is Q, held by the lower latch while CLK = 1 and by the upper latch
while CLK = 0. Each entry is the node's value and the devices that drive it, each series
stack named from the rail. A node never has a path to both rails and never floats in these
states. ``tests/test_detff_topology.py`` holds the values to the reachable states of the
switch-level check.

.. list-table::
   :header-rows: 2
   :stub-columns: 1

   * - CLK
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - D, Q
     - 0, 0
     - 0, 1
     - 1, 0
     - 1, 1
     - 0, 0
     - 0, 1
     - 1, 0
     - 1, 1
   * - CTP
     - 0 MN0
     - 0 MN0
     - 0 MN0
     - 0 MN0
     - 0 MN1
     - 1 MP1-MP0
     - 0 MN1
     - 1 MP1-MP0
   * - CTN
     - 0 MN3-MN2
     - 1 MP3
     - 0 MN3-MN2
     - 1 MP3
     - 1 MP2
     - 1 MP2
     - 1 MP2
     - 1 MP2
   * - DCP
     - 1 MP4-MP5
     - 1 MP4-MP5
     - 0 MN5-MN4
     - 0 MN5-MN4
     - 1 MP4-MP5, MP6-MP7
     - 0 MN6
     - 1 MP6-MP7
     - 0 MN6
   * - DCN
     - 1 MP14
     - 0 MN14-MN13
     - 1 MP14
     - 0 MN14-MN13, MN12-MN11
     - 1 MP12-MP13
     - 1 MP12-MP13
     - 0 MN12-MN11
     - 0 MN12-MN11
   * - SCP
     - 1 MP9
     - 0 MN8-MN7
     - 1 MP8, MP9
     - 1 MP8
     - 0 MN8-MN7
     - 1 MP8
     - 0 MN8-MN7
     - 1 MP8
   * - SCN
     - 0 MN15
     - 1 MP15-MP16
     - 0 MN15
     - 1 MP15-MP16
     - 0 MN15
     - 0 MN15, MN16
     - 1 MP15-MP16
     - 0 MN16
   * - QB
     - 1 MP18-MP17
     - 0 MN17-MN18
     - 1 MP18-MP17
     - 0 MN17-MN18
     - 1 MP11-MP10
     - 0 MN9-MN10
     - 1 MP11-MP10
     - 0 MN9-MN10
   * - Q
     - 0 MN19
     - 1 MP19
     - 0 MN19
     - 1 MP19
     - 0 MN19
     - 1 MP19
     - 0 MN19
     - 1 MP19

Departures and choices
----------------------

* The paper names the gates once the other way round ("CTP, CTN ... generated by the NAND
  and NOR gates, respectively"). The cell follows its operation text, where CTP is the NOR
  and CTN the NAND.
* The text does not say what gates the second device of each input stage. It is CLK (MN5
  in the upper latch, MP12 in the lower), the one signal that switches off at the edge that
  closes the latch.
* The text does not describe how DCP and DCN are held. Their keepers are MN6 (CTP) with
  MP6-MP7 (CLK, SCP) on DCP, and MP14 (CTN) with MN14-MN13 (CLK, SCN) on DCN. A keeper
  enabled by CTN instead fights the input stage when D falls while the upper latch is open,
  because CTN stays 1 through CLK = 1 whenever the lower latch holds a 1 (design review R3
  saw this stall DCP near 0.24 V). CTP is 0 throughout CLK = 1, so MN6 is off whenever the
  upper input stage writes.
* The output stages take the trigger of their own latch as enable: CTP on the upper N
  stack and CTN on the lower P stack. The reverse choice also works at switch level,
  because an enable left on during the other phase only doubles a drive of the same value,
  but at the edges the stage that should let go is then switched off one gate later than the
  other turns on. That variant (``benches/detff_crossed_enables.cdl``, built on the
  minimum-size schematic of the topology study) fights for 270 ps over a run at tt and draws
  11.2 fC in its worst phase, over the crowbar row's 5 fC (run
  ``python -m cadmux.detff_study crossed``, table below). With the chosen enables the
  outgoing stage always stops first, so QB has a short gap instead of a fight.
* The series stacks are turned round from the paper's order. The trigger gates have CLK next
  to CTP or CTN and DCP or DCN at the rail, and each output stack has its CLK, CTP or CTN
  device next to QB and its SCP or SCN device at the rail. The data device's gate settles
  before the edge, so the node between the two devices is charged or discharged ahead of the
  edge instead of together with the output, and only the output moves when the clock or
  trigger device turns on. The order costs no width.
* Q is buffered from QB, as the plan asks. With the buffer the count is the paper's 40.

Switch-level check
------------------

``cadmux/checks/switch.py`` enumerates the inputs and stored states of a flat netlist and
gives every net its conducting paths to VDD and VSS. Reachable states are found by toggling
one input at a time from every fully driven stable state and settling in unit-delay steps.
A net that floats in a reachable state and reaches a gate or a port is reported, and so is a
net pulled both ways in a reachable state or in any step of a settle. The middle net of a
series stack touches no gate or port, so it is exempt by its structure. The check reads the
same schematic or an extracted netlist, whose net names it never relies on.

On ``cells/DETFF_X1.cdl`` it finds eight reachable states, the eight of the table above, no
floating net and no contention. It reports eight gaps, all one step long, which it accepts
only as listed in ``cadmux/checks/gaps.toml`` with their reasons and bounds:

.. list-table::
   :header-rows: 1
   :widths: 10 14 50 26

   * - Net
     - Edge
     - Reason
     - Bound
   * - QB
     - CLK rise, CLK fall
     - The stage that held QB lets go one step before the other takes it, which waits
       for its trigger or its SCP or SCN.
     - ``detff_gap`` rows
   * - DCN
     - CLK rise
     - MP12 lets DCN go at the edge, and its keeper MP14 holds it once CTN has fallen.
     - ``detff_keeper`` rows
   * - DCP
     - CLK fall
     - MN5 lets DCP go at the edge, and its keeper MN6 holds it once CTP has risen.
     - ``detff_keeper`` rows

The DCN and DCP gaps are the price of the single-phase clock. A storage node holds its charge
for one gate delay after the edge that closes its latch, until the trigger turns its keeper
on, so D must not move in that time. The bench moves D 0.3 ns after every edge.

With MP9, the pull-up on SCP gated by CTN, removed (``tests/cases/switch/DETFF_X1_no_ctn_pullup.cdl``),
SCP floats in exactly one state of the table: CLK = 1, D = 0 and a stored 0. There CTN = 0
turns MN8 off and DCP = 1 turns MP8 off. Design review R4 worked this case for the reading
fed from D, where it falls at D = 1. The [[fault]] entry that plants this removal in the
layout comes with the DETFF_X1 PCell.

Transient bench
---------------

``benches/detff_topology.sp`` is the ``detff`` bench of ``signoff/cadmux.toml``. It drives
CLK with 4 ns phases and 50 ps ramps, sets both latches to 0 with two edges, and judges the
next ten. D is stable and unlike the stored bit at both edges in both directions, moves
0.3 ns after every edge, and before four edges moves away and back while a latch holds. The
output stages are judged from their gate nets (CLK, CTP, CTN, SCP and SCN), because device
currents cannot be probed on an extracted netlist (design review R13). DETFF_X1 has
``layout = ""``, so ``signoff`` judges every row on the schematic. The rows at 0.6 V run at
the typical corner only, with 12 ns phases. Until the cell is drawn, the bench loads nine
long nets with the wiring estimate of the column plan (section "Width estimate").

The figures below are from ``signoff run signoff/cadmux.toml`` on the sized schematic at
commit af1ad1c, all rows met. The worst of each row matches the bench runs of
``python -m cadmux.detff_sizing`` for the chosen sizing, which give the tt and ss columns.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt 1.2 V
     - ss 1.08 V
     - 0.6 V limit
     - tt 0.6 V
   * - Edges with Q wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Stages fighting, in all (ps)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Crowbar charge, worst phase (fC)
     - 5
     - 2.55
     - 2.01
     - 5
     - 0.77
   * - Supply current from 3 ns after each edge, 11 ns at 0.6 V (uA)
     - 1
     - 0.16
     - 0.08
     - 1
     - 0.007
   * - Longest QB gap (ps)
     - 200
     - 90
     - 144
     - 1500
     - 1130
   * - DCN or DCP moved while held (% of VDD)
     - 25
     - 5.8
     - 5.5
     - 25
     - 11.1
   * - Longest keeper wait (ps)
     - 250
     - 71
     - 106
     - 1000
     - 563
   * - Clock-to-Q, rising CLK (ps)
     - 500
     - 183
     - 287
     - 4000
     - 1958
   * - Clock-to-Q, falling CLK (ps)
     - 500
     - 187
     - 293
     - 4000
     - 2016

The crowbar figure counts the supply current while opposite stacks of the two stages may
both conduct, a gate counting from a quarter of VDD past its off level. It includes the
charging current of that moment, so it bounds the crowbar charge from above. It is the only
row that sees the short-circuit current through the CLK-gated pair (MP10 and MN18) while CLK
ramps, because at VDD/2 those two never conduct together.

At 0.6 V the keeper wait (563 ps) is longer than the 0.3 ns after which D moves, so D moves
while DCN or DCP is held by charge alone. Q stays right and the node moves 11% of VDD at
worst. The hold time at 0.6 V is left to the characteriser, and the shmoo covers lower
voltages.

``tests/test_detff_bench.py`` runs the deck on ideal cells whose figures are known by hand.

Clock-to-Q against an ideal handover
------------------------------------

``python -m cadmux.detff_study handover`` runs the bench on the schematic and on two copies.
In the first, the two output stacks that a trigger enables (the upper N stack on CTP and the
lower P stack on CTN) reach their rail through ideal switches, which feed the upper stack
only while CLK is below VDD/2 and the lower stack only while it is above. The switch feeds
whichever device sits at the rail end of the stack, which in the cell is the data device
(MN9 and MP18). A stack that a late trigger would leave on then lets go exactly at the edge,
while the stacks gated by CLK and every drain on QB are left as they are. In the second
copy, the CTP and CTN on those stacks are also replaced by an ideal inverse of CLK, so the
stage that starts driving turns on at the edge too. Each copy must store every bit, which
catches switches of the wrong sense. The table gives that command's figures at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Edge, Q
     - Corner
     - Schematic (ps)
     - Ideal switches
     - Ideal enables too
     - Waits for
   * - rise, Q rises
     - tt / ss
     - 86.2 / 132.9
     - -0.3% / -0.5%
     - 0.0% / -0.6%
     - CLK
   * - fall, Q falls
     - tt / ss
     - 126.3 / 198.4
     - -0.2% / -0.2%
     - +10.4% / +11.5%
     - CLK
   * - fall, Q rises
     - tt / ss
     - 187.3 / 292.7
     - -0.2% / -0.1%
     - +114% / +114%
     - CTP (NOR)
   * - rise, Q falls
     - tt / ss
     - 183.0 / 287.3
     - +1.2% / +1.7%
     - +39% / +38%
     - CTN (NAND)

The percentages are the schematic's clock-to-Q over the copy's, less one. Against the ideal
switches the schematic is within 1.7% on every edge, inside the 5% bound. It is slower only
on the edge that waits for CTN, by 2.1 ps at tt and 4.8 ps at ss. Against ideal enables the
two edges that wait for a trigger take 38% to 114% longer, which is the cost of switching
the output stages without an inverted clock. It comes from the NOR's series P pull-up and
the NAND's series N pull-down.

The copy with ideal enables is also 10% to 12% faster on the falling edge that waits for CLK.
Its inverse of CLK turns MN10 on at that edge, where CTP stays 0 in the cell, and MN10 now
sits on QB, so that row does not measure the cell's enables. The likely cause is the charge
of the middle net u6, which the copy's early MN10 shares with QB. It has not been separated
from the gate coupling of MN10 and MP17 into QB.

The comparison does not see a fight of the crossed-enable kind. On that variant
(``python -m cadmux.detff_study handover --cell benches/detff_crossed_enables.cdl``) the
schematic is faster than its ideal-switch copy on the trigger edges, by 2.3% and 3.5% at tt
and 2.5% and 3.1% at ss, because its early enables speed the edge up more than the fight
slows it. The gate-net rows catch it instead. ``python -m cadmux.detff_study crossed``
gives, at tt and ss, the figures below. The variant keeps the minimum sizes of the topology
study, so its clock-to-Q differs from the cell's in sizing as well as in the enables.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Cell, tt
     - Crossed, tt
     - Cell, ss
     - Crossed, ss
   * - Stages fighting, in all (ps)
     - 0
     - 270
     - 0
     - 535
   * - Crowbar charge, worst phase (fC)
     - 2.55
     - 11.24
     - 2.01
     - 9.36
   * - Clock-to-Q, rising and falling CLK (ps)
     - 183 / 187
     - 204 / 190
     - 287 / 293
     - 323 / 300

Minimum clock pulse width
-------------------------

Design review L1 found that a phase too short for the opening latch to finish its write
loses the bit. ``python -m cadmux.detff_study pulse`` sets the latch that opens to 0 with a
long pulse, puts D at 1, and applies one short high or low phase, whose width is taken
between the 50% points of 20 ps ramps. Q must still be 1 3 ns after the phase closes. The
width is bisected from 25 ps to 1000 ps to a 1 ps step in ten runs after the two ends, and a
phase 30% shorter is run again and must lose the bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Narrowest high phase
     - 30% shorter
     - Narrowest low phase
     - 30% shorter
   * - tt 1.2 V 25 C
     - 97 ps
     - 68 ps, lost
     - 83 ps
     - 58 ps, lost
   * - ss 1.08 V 125 C
     - 156 ps
     - 109 ps, lost
     - 132 ps
     - 92 ps, lost

``tests/test_detff_study.py`` repeats the tt high phase at 95, 96, 97 and 98 ps, which store
from 97 ps on. These widths go into Liberty as min_pulse_width with the characteriser.

Width estimate
--------------

``cadmux/cells/detff.py`` lays the 40 devices of the committed schematic out as one row of
41 columns on the placer: 19 diffusion contacts, 21 gate columns and one empty column. A gate
column carries N over P where the two devices share a gate net. Six of the 21 are split
gates, whose N and P halves take different nets, and two have a half on one band only (MN14
on CLK and MP4 on CTP). Neighbouring stages share diffusion contacts, series devices whose
middle net is uncontacted sit at the 310 nm gate pitch, and the empty column breaks the
diffusions between the CTP gate and the output inverter. The trigger gates and the output
inverter each end in a diffusion that no other stage shares, and a row has two ends, so one
break is needed.

The turned stacks of the sized cell (CLK next to CTN and CTP in the trigger gates, CLK and
the trigger next to QB in the output stages) only swap gates within their runs, so the plan
keeps the columns and pitches of the minimum-sized schematic. The wider fingers do not
change the count either, because a device's width runs up the row and not along it. The
widest (N 0.77 um, P 0.74 um) are the template's limits. ``python -m cadmux.cells.detff``
places the plan in 24 sites:

.. list-table::
   :header-rows: 1

   * - Layout
     - Sites
     - Width (um)
     - Area (um2)
     - Against sg13g2_dfrbp_1
   * - Column plan (no routing)
     - 24
     - 11.52
     - 33.87
     - 0.64
   * - Library aim
     - 22
     - 10.56
     - 31.6
     - 0.6
   * - Locked goal
     - 37
     - 17.76
     - 52.62
     - 1

By hand, 4 gate-to-gate pitches of 310 nm, 36 gate-to-contact pitches of 255 nm and 330 nm
of margin at each end make 11.08 um, which rounds up to 24 sites of 0.48 um. The
gate-to-gate pitches join series devices in the lower input stage, in each output stage, and
in the upper input stage and keepers (``tests/test_detff_plan.py``, which also holds the plan
to the schematic's devices). The plan misses the aim by two sites before any routing, and
leaves 13 sites of the goal for the Metal1 that the split gates and the feedback nets will
need.

Routing is not planned, so the benches load each long net with one capacitor to ground for
its Metal2 trunk, which runs from the first to the last column on the net in either band.
The trunk is taken at the minimum Metal2 width (M2.a, 0.20 um) and over Metal1 for its whole
length, the largest coupling to the layers below that the kit's Magic extraction rules give
Metal2. Those rules have 67.225 aF/um2 of area and 49.543 aF/um of fringe on each edge for
Metal2 over Metal1, so a trunk loads its net with 67.225 x 0.20 + 2 x 49.543 = 112.5 aF per
um. Vias, Metal1 stubs and the coupling between trunks are left out. The comparison, energy
and topology benches carry these capacitors as their ``c_`` parameters, which
``python -m cadmux.cells.detff`` prints:

.. list-table::
   :header-rows: 1
   :widths: 10 50 20 20

   * - Net
     - Trunk (columns)
     - Length (um)
     - Capacitor (fF)
   * - CLK
     - CTN gate to CTP gate (1 to 35)
     - 8.89
     - 1.000
   * - D
     - Lower to upper input stage (6 to 30)
     - 6.23
     - 0.701
   * - CTN
     - CTN gate to SCP gate (0 to 22)
     - 5.775
     - 0.650
   * - CTP
     - SCN gate to CTP gate (14 to 36)
     - 5.775
     - 0.650
   * - QB
     - Output stages to output inverter (18 to 39)
     - 5.465
     - 0.615
   * - DCN
     - CTN gate to SCN gate (3 to 12)
     - 2.35
     - 0.264
   * - DCP
     - SCP gate to CTP gate (24 to 33)
     - 2.35
     - 0.264
   * - SCP
     - Upper output stage to upper keepers (20 to 30)
     - 2.55
     - 0.287
   * - SCN
     - Lower keepers to lower output stage (8 to 16)
     - 2.04
     - 0.230

The turned trigger gates put their CLK columns at the outer ends of the CTN and CTP gates, so
the CLK trunk spans 34 pitches, 4 of them gate to gate, or 4 x 310 + 30 x 255 = 8890 nm. On
the minimum-sized plan it spans 30 pitches and 7.87 um.

Sizing against sg13g2_dfrbp_1
-----------------------------

DETFF_X1 is sized before it is drawn, beside the kit's sg13g2_dfrbp_1 (its reset held
high), on two benches of ``signoff/cadmux.toml``. ``signoff`` extracts the kit cell's layout
for the decks itself, so no copy of it is kept here.

* ``benches/detff_vs_dfrbp.sp`` (bench ``dfrbp``) drives both flip-flops from one CLK and one
  D, ideal ramps of 100 ps from 10 to 90%, each Q into 10 fF. Eleven edges are judged, so each
  of DETFF_X1's four arcs and each of dfrbp_1's two occurs twice, and each Q crossing is
  looked for only until the next edge that could move Q. It prints every arc, each cell's
  wrong edges and ``tcq_ratio``, the slowest DETFF_X1 arc over dfrbp_1's slowest.
* ``benches/detff_energy.sp`` (bench ``energy``) is the paper's power setup. CLK and D reach
  each flip-flop through two INV_X1 from ideal sources, and every cell and driver pair has a
  supply of its own. A flip-flop's energy is its own supply's plus what its CLK and D drivers
  draw beyond an unloaded copy of the same pair. DETFF_X1 runs at 50 MHz and dfrbp_1 at
  100 MHz, so each takes a bit every 10 ns, and 12 of the 48 judged bits differ from the bit
  before (25% activity). It prints each cell's energy per bit, ``energy_ratio`` and each
  cell's wrong bits, which Q shows 8 ns after the bit's edge.

``tests/test_detff_compare.py`` and ``tests/test_detff_energy.py`` run both decks on ideal
cells whose figures are known by hand. On the energy bench an ideal CLK pin of 2.885 fF gives
C V\ :sup:`2` N / 2 over the 48 edges within 1%, and leaving out either reference subtraction
or halving a capacitor falls well outside that.

Both decks and the topology bench load the nine long nets with the wiring estimate of the
candidate's own column plan (section "Width estimate"), because wiring adds to the energy
directly and to the delay. The extracted cell will replace the estimate.

Candidates
~~~~~~~~~~

``python -m cadmux.detff_sizing`` (``make detff-sizing``) builds each candidate from the
topology study's schematic at its minimum sizes (``benches/detff_minimum.cdl``) and runs it
through the comparison bench at tt and ss, the energy bench at tt and every row of the
topology bench at tt, ss and 0.6 V, one ngspice process per run, beside the extracted
sg13g2_dfrbp_1 and INV_X1. A candidate is described by its levers, by stage: ``ctn`` and
``ctp`` are the NAND and NOR trigger gates, ``uin`` and ``lin`` the upper and lower input
stages with their keepers, ``scp`` and ``scn`` the SCP and SCN gates, ``out`` both output
stages and ``q`` the output inverter.

* Widths by stage, from 0.30 um (the narrowest device that holds a diffusion contact) up to
  the template's 0.77 um for N and 0.74 um for P fingers.
* Fingers, a stage repeated in parallel, each copy with its own stack middles.
* Turned stacks, as listed under "Departures and choices".
* Dropped devices, used only for the finding on MN9 and MP18 below.

What the levers did, at tt unless said otherwise:

* Turning the stacks round costs nothing and took the slowest arc from 290 to 266 ps, with
  less energy (0.616 to 0.590), because the middle nodes no longer swing with the output.
* The trigger gates are the main lever for width. Doubling both (``triggers2``) gave 237 ps
  at 0.714 of dfrbp_1's energy. Doubling the NOR alone made the crowbar row fail
  (``lean_ctp2``, 6.03 fC at tt), which is examined below.
* The output inverter alone did not help. A wider N (``q_n77``) or a second finger (``q2``)
  loads QB more than it speeds Q. With the rest lean, an N of 0.55 um gains a little at ss.
* Devices off the clock-to-Q path carry CLK, CTN or CTP load without speeding any arc. With
  the input stages, keepers and SCP and SCN gates at 0.42 um (``lean``) the cell became faster
  and cheaper at once (258 ps at 0.548), and taking them on down to 0.30 um (``leaner_in``,
  ``leanest``, ``leanest_sc30_q55``) kept that trend. The P devices of the SCP and SCN gates
  stay at 0.42 um, because at 0.30 um their slower edges stretch the QB gap at ss to 201 ps,
  past the row's 200 ps (``leaner_wide_all``).
* The energy saved pays for the widest single fingers in the trigger gates and output stacks.

The table below is from ``python -m cadmux.detff_sizing --rst`` at commit 30adda2. Each
triple is tt / ss / 0.6 V, and the rows column lists any topology row a candidate misses.

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 5 8 9 7 9 9 9 7

   * - Candidate
     - Sizing
     - Width (um) / devices
     - Sites
     - Slowest arc tt / ss (ps)
     - ``tcq_ratio`` tt / ss
     - ``energy_ratio``
     - Crowbar (fC)
     - Dip (%)
     - Keeper (ps)
     - Rows
   * - minimum
     - N 0.42, P 0.60
     - 20.5 / 40
     - 24
     - 290 / 451
     - 1.365 / 1.405
     - 0.616
     - 3.21 / 2.46 / 0.92
     - 7.3 / 6.9 / 19.6
     - 92 / 135 / 755
     - all met
   * - turned
     - N 0.42, P 0.60; turned ctn ctp out
     - 20.5 / 40
     - 24
     - 266 / 414
     - 1.250 / 1.288
     - 0.590
     - 2.87 / 2.25 / 0.86
     - 6.5 / 6.8 / 11.5
     - 80 / 117 / 661
     - all met
   * - no_mn9_mp18
     - N 0.42, P 0.60; without MN9 MP18
     - 19.5 / 38
     - 23
     - 245 / 376
     - 1.155 / 1.172
     - 0.596
     - 3.20 / 2.46 / 0.92
     - 7.3 / 6.9 / 19.6
     - 91 / 135 / 753
     - all met
   * - triggers2
     - N 0.42, P 0.60; turned ctn ctp out; ctn x2; ctp x2
     - 24.6 / 48
     - 27
     - 237 / 370
     - 1.117 / 1.151
     - 0.714
     - 3.92 / 3.12 / 1.20
     - 6.7 / 6.0 / 10.1
     - 57 / 83 / 476
     - all met
   * - out2
     - N 0.42, P 0.60; turned ctn ctp out; out x2
     - 24.6 / 48
     - 27
     - 264 / 407
     - 1.243 / 1.266
     - 0.692
     - 3.40 / 2.66 / 1.01
     - 5.6 / 6.8 / 11.6
     - 88 / 131 / 740
     - all met
   * - triggers2_out2
     - N 0.42, P 0.60; turned ctn ctp out; ctn x2; ctp x2; out x2
     - 28.7 / 56
     - 30
     - 222 / 347
     - 1.043 / 1.079
     - 0.814
     - 4.46 / 3.52 / 1.35
     - 5.4 / 6.0 / 9.9
     - 61 / 90 / 518
     - all met
   * - q_n77
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74
     - 20.9 / 40
     - 24
     - 277 / 427
     - 1.305 / 1.330
     - 0.596
     - 2.87 / 2.25 / 0.86
     - 6.5 / 6.8 / 11.5
     - 80 / 117 / 661
     - all met
   * - q2
     - N 0.42, P 0.60; turned ctn ctp out; q x2
     - 21.7 / 42
     - 25
     - 272 / 423
     - 1.282 / 1.315
     - 0.608
     - 2.90 / 2.29 / 0.88
     - 6.5 / 6.8 / 11.5
     - 80 / 117 / 661
     - all met
   * - wide_triggers
     - N 0.42, P 0.60; turned ctn ctp out; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 22.2 / 40
     - 24
     - 259 / 400
     - 1.220 / 1.245
     - 0.640
     - 3.04 / 2.38 / 0.91
     - 6.3 / 6.4 / 11.0
     - 76 / 113 / 601
     - all met
   * - wide_triggers_q
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 22.6 / 40
     - 24
     - 271 / 418
     - 1.274 / 1.301
     - 0.646
     - 3.04 / 2.38 / 0.91
     - 6.3 / 6.4 / 11.0
     - 76 / 113 / 601
     - all met
   * - ctp2_ctn_q
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp x2
     - 23.6 / 44
     - 25
     - 238 / 368
     - 1.122 / 1.146
     - 0.674
     - 4.73 / 4.12 / 1.60
     - 6.2 / 6.0 / 9.9
     - 57 / 83 / 437
     - all met
   * - wide_out_q
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74; out N 0.77 P 0.74
     - 22.9 / 40
     - 24
     - 255 / 396
     - 1.200 / 1.233
     - 0.639
     - 3.01 / 2.36 / 0.90
     - 5.8 / 6.8 / 11.4
     - 85 / 126 / 674
     - all met
   * - wide_n_q
     - N 0.77, P 0.60; turned ctn ctp out; q N 0.77 P 0.74
     - 27.5 / 40
     - 24
     - 280 / 427
     - 1.318 / 1.329
     - 0.764
     - 3.34 / 2.31 / 0.88
     - 9.5 / 8.7 / 14.4
     - 105 / 156 / 844
     - all met
   * - turned_no_mn9_mp18
     - N 0.42, P 0.60; turned ctn ctp out; without MN9 MP18
     - 19.5 / 38
     - 23
     - 235 / 359
     - 1.107 / 1.117
     - 0.576
     - 2.87 / 2.25 / 0.86
     - 7.3 / 6.8 / 11.7
     - 79 / 117 / 656
     - all met
   * - wide_out
     - N 0.42, P 0.60; turned ctn ctp out; out N 0.77 P 0.74
     - 22.5 / 40
     - 24
     - 274 / 429
     - 1.288 / 1.336
     - 0.633
     - 3.01 / 2.36 / 0.91
     - 5.8 / 6.8 / 11.4
     - 85 / 126 / 674
     - all met
   * - wide_out_n
     - N 0.42, P 0.60; turned ctn ctp out; out N 0.77 P 0.60
     - 21.9 / 40
     - 24
     - 291 / 457
     - 1.368 / 1.422
     - 0.622
     - 2.89 / 2.27 / 0.87
     - 6.0 / 6.8 / 11.4
     - 85 / 126 / 660
     - all met
   * - wide_out_triggers
     - N 0.42, P 0.60; turned ctn ctp out; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 24.2 / 40
     - 24
     - 238 / 366
     - 1.120 / 1.139
     - 0.684
     - 3.18 / 2.48 / 0.96
     - 5.6 / 6.4 / 11.8
     - 81 / 120 / 635
     - all met
   * - lean
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42
     - 18.6 / 40
     - 24
     - 258 / 404
     - 1.217 / 1.257
     - 0.548
     - 2.47 / 1.95 / 0.74
     - 7.7 / 7.0 / 12.9
     - 73 / 108 / 632
     - all met
   * - lean_wide_out
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74
     - 20.5 / 40
     - 24
     - 267 / 419
     - 1.258 / 1.305
     - 0.591
     - 2.61 / 2.05 / 0.79
     - 6.9 / 6.9 / 12.8
     - 79 / 116 / 645
     - all met
   * - lean_wide_all
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 22.2 / 40
     - 24
     - 233 / 361
     - 1.095 / 1.123
     - 0.640
     - 2.78 / 2.27 / 0.84
     - 6.6 / 6.3 / 11.3
     - 76 / 112 / 594
     - all met
   * - lean_ctp2
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp x2
     - 23.3 / 44
     - 25
     - 234 / 363
     - 1.100 / 1.129
     - 0.667
     - 6.03 / 4.17 / 1.53
     - 6.6 / 6.0 / 11.0
     - 56 / 83 / 435
     - crowbar_fc/tt
   * - lean_wide_all_q
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 22.6 / 40
     - 24
     - 238 / 363
     - 1.121 / 1.128
     - 0.646
     - 2.79 / 2.28 / 0.83
     - 6.6 / 6.3 / 11.3
     - 76 / 112 / 594
     - all met
   * - lean_wide_triggers
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.2 / 40
     - 24
     - 251 / 388
     - 1.183 / 1.208
     - 0.597
     - 2.74 / 2.29 / 0.79
     - 7.3 / 6.7 / 11.4
     - 71 / 106 / 560
     - all met
   * - lean_wide_all_no_mn9_mp18
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74; without MN9 MP18
     - 20.7 / 38
     - 23
     - 211 / 319
     - 0.992 / 0.993
     - 0.616
     - 2.79 / 2.27 / 0.84
     - 7.9 / 7.2 / 11.5
     - 75 / 112 / 590
     - all met
   * - leaner_wide_all
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.30; scn N 0.42 P 0.30; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.9 / 40
     - 24
     - 230 / 357
     - 1.084 / 1.112
     - 0.611
     - 2.89 / 2.41 / 0.76
     - 7.5 / 6.9 / 12.4
     - 72 / 107 / 567
     - gap_ps/ss
   * - lean_wide_all_out_p60
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.60; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 21.6 / 40
     - 24
     - 250 / 389
     - 1.175 / 1.211
     - 0.629
     - 2.78 / 2.09 / 0.80
     - 6.7 / 6.3 / 11.3
     - 76 / 112 / 595
     - all met
   * - lean_wide_all_ctn_p74
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.42; lin N 0.42 P 0.42; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.74; ctp N 0.77 P 0.74
     - 22.5 / 40
     - 24
     - 235 / 364
     - 1.104 / 1.133
     - 0.650
     - 2.95 / 2.32 / 0.89
     - 6.7 / 6.3 / 11.3
     - 76 / 112 / 594
     - all met
   * - leaner_in
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 21.4 / 40
     - 24
     - 231 / 359
     - 1.090 / 1.118
     - 0.622
     - 2.82 / 1.99 / 0.77
     - 7.6 / 7.1 / 12.9
     - 74 / 110 / 580
     - all met
   * - leaner_in_ctp2
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.42 P 0.74; ctp x2
     - 23.0 / 44
     - 25
     - 233 / 362
     - 1.096 / 1.125
     - 0.661
     - 5.92 / 5.16 / 2.07
     - 7.9 / 7.3 / 12.9
     - 49 / 71 / 371
     - crowbar_fc/tt, crowbar_fc/ss
   * - leaner_in_no_mn9_mp18
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74; without MN9 MP18
     - 19.9 / 38
     - 23
     - 208 / 316
     - 0.981 / 0.982
     - 0.598
     - 2.81 / 2.33 / 0.77
     - 9.0 / 8.4 / 13.1
     - 74 / 109 / 576
     - all met
   * - leanest
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.5 / 40
     - 24
     - 230 / 357
     - 1.083 / 1.111
     - 0.603
     - 2.75 / 2.29 / 0.77
     - 7.8 / 7.2 / 12.9
     - 73 / 108 / 579
     - all met
   * - leaner_in_q55
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 21.5 / 40
     - 24
     - 231 / 352
     - 1.088 / 1.094
     - 0.624
     - 2.82 / 1.99 / 0.76
     - 7.6 / 7.1 / 12.9
     - 74 / 110 / 581
     - all met
   * - leanest_q55
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.6 / 40
     - 24
     - 228 / 348
     - 1.075 / 1.082
     - 0.606
     - 2.76 / 2.29 / 0.76
     - 7.8 / 7.2 / 12.9
     - 73 / 108 / 579
     - all met
   * - leaner_in_ctn_p74
     - N 0.42, P 0.60; turned ctn ctp out; uin N 0.42 P 0.30; lin N 0.42 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.74; ctp N 0.77 P 0.74
     - 21.6 / 40
     - 24
     - 233 / 362
     - 1.099 / 1.127
     - 0.632
     - 2.69 / 2.13 / 0.82
     - 7.8 / 7.2 / 12.9
     - 74 / 110 / 581
     - all met
   * - leanest_q65
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.65 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.8 / 40
     - 24
     - 231 / 351
     - 1.085 / 1.093
     - 0.607
     - 2.76 / 2.30 / 0.76
     - 7.8 / 7.2 / 12.9
     - 73 / 108 / 579
     - all met
   * - leanest_sc30_q55
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.30 P 0.42; scn N 0.30 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74
     - 20.2 / 40
     - 24
     - 226 / 344
     - 1.063 / 1.070
     - 0.592
     - 2.55 / 2.01 / 0.77
     - 5.8 / 5.5 / 11.1
     - 71 / 106 / 563
     - all met
   * - leanest_q55_no_mn9_mp18
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.42 P 0.42; scn N 0.42 P 0.42; out N 0.77 P 0.74; ctn N 0.77 P 0.60; ctp N 0.77 P 0.74; without MN9 MP18
     - 19.1 / 38
     - 23
     - 208 / 315
     - 0.980 / 0.982
     - 0.582
     - 2.75 / 1.99 / 0.77
     - 9.2 / 8.5 / 13.1
     - 72 / 107 / 575
     - all met
   * - leanest_sc30_q55_trig2
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.30 P 0.42; scn N 0.30 P 0.42; out N 0.77 P 0.74; ctn N 0.42 P 0.42; ctp N 0.42 P 0.60; ctn x2; ctp x2
     - 21.9 / 48
     - 27
     - 223 / 346
     - 1.049 / 1.078
     - 0.643
     - 3.45 / 2.82 / 1.01
     - 6.2 / 5.7 / 11.0
     - 54 / 79 / 418
     - all met
   * - leanest_sc30_q55_trig2w
     - N 0.42, P 0.60; turned ctn ctp out; q N 0.55 P 0.74; uin N 0.30 P 0.30; lin N 0.30 P 0.30; scp N 0.30 P 0.42; scn N 0.30 P 0.42; out N 0.77 P 0.74; ctn N 0.55 P 0.42; ctp N 0.55 P 0.60; ctn x2; ctp x2
     - 22.9 / 48
     - 27
     - 213 / 330
     - 1.004 / 1.027
     - 0.674
     - 3.12 / 2.47 / 1.01
     - 6.0 / 5.5 / 10.2
     - 57 / 84 / 456
     - all met

The sizing taken
~~~~~~~~~~~~~~~~

``cells/DETFF_X1.cdl`` takes ``leanest_sc30_q55``. Of the candidates at 0.65 of dfrbp_1's
energy or less that meet every row, it has the lowest ``tcq_ratio`` at its worse corner
(1.063 at tt, 1.070 at ss), at 0.592 of dfrbp_1's energy per bit, inside the library's aim of
0.6. Its neighbour ``leanest_sc30_q55_trig2`` (both trigger gates in two fingers) is faster at
tt (1.049) but slower at ss (1.078) and leaves only 0.007 to the energy bound. Every device is
at minimum length:

.. list-table::
   :header-rows: 1

   * - Stage
     - N (um)
     - P (um)
   * - CTN trigger (NAND), CTP trigger (NOR)
     - 0.77
     - 0.60 (NAND), 0.74 (NOR)
   * - Input stages and keepers
     - 0.30
     - 0.30
   * - SCP and SCN gates
     - 0.30
     - 0.42
   * - Output stages
     - 0.77
     - 0.74
   * - Output inverter
     - 0.55
     - 0.74

The devices' total width is 20.2 um, against 20.5 um at the minimum sizes, and the column
plan still fits in 24 sites (33.87 um2, 0.64 of dfrbp_1's area), inside the 29 sites that the
layout may take. Narrower devices raise the narrowest CLK phase that still stores
(``python -m cadmux.detff_study pulse``): 97 ps high and 83 ps low at tt, 156 ps and 132 ps at
ss, against 80 ps and 74 ps, 130 ps and 112 ps at the minimum sizes. Liberty will carry these
as min_pulse_width.

Clock-to-Q out of reach
~~~~~~~~~~~~~~~~~~~~~~~

No candidate within the energy bound reaches the ``tcq_ratio`` row's 0.9, nor the 0.84 that
leaves room for extraction (design review R18), so the row stays in ``signoff/pending`` and
carries three attempts as ``out_of_reach`` records:

* The sizing taken, the fastest within the energy bound: 1.063 at tt, 1.070 at ss, at 0.592.
* Width without the energy bound, both trigger gates and both output stages in two fingers
  (``triggers2_out2``): 1.043 and 1.079, at 0.814.
* The sizing taken without the redundant MN9 and MP18 (``leanest_q55_no_mn9_mp18``, with
  0.42 um SCP and SCN gates): 0.980 and 0.982, at 0.582.

What remains is the trigger gate itself. On the sized schematic the trigger edges take
38% and 114% longer than with ideal enables (section "Clock-to-Q against an
ideal handover"), and the series stack of each trigger gate sits on the path of both slow
arcs. A local inverted clock would remove that wait, and the cell would then no longer be
single-phase.

The crowbar row on a doubled NOR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lean_ctp2`` and ``leaner_in_ctp2`` miss the crowbar row (6.03 fC and 5.92 fC at tt, limit
5), and both are over the energy bound too. The row counts the supply current while opposite
stacks may both conduct, which includes the current that charges CTP in that window, so it
bounds the crowbar charge from above. To see which part grew, the topology bench runs of
``lean_ctp2`` and of ``lean_wide_all`` (the same cell with a single NOR finger) in
``build/sizing`` were run again with ``.save`` of the drain currents of MP17 and MN10
(``@n.x1.xmp17.nsg13_lv_pmos[ids]``) and their integrals over edge 6, where CLK falls and QB
falls, from the start of the edge to 1 ns after it.
The outgoing pull-up (MP17) passes 0.91 fC in ``lean_ctp2`` against 0.93 fC in
``lean_wide_all``, while the row reads 6.03 fC against 2.77 fC at that edge. The difference is
the doubled NOR's own charging current, which starts earlier in the row's window, and not a
longer fight. Neither candidate is taken, so the row keeps its measure and its limit.

MN9 and MP18 are redundant
~~~~~~~~~~~~~~~~~~~~~~~~~~

A random fault draw on the schematic found that shorting MN9 (always on) passes every check
and row at tt, ss and 0.6 V and makes the falling edge faster. The reason is in the trigger. CTP is 1 only while CLK is 0 and DCP is 0, and
DCP at 0 holds SCP = NAND(DCP, CTN) at 1, so whenever MN10 conducts, MN9 conducts too. By the
mirror, CTN is 0 only while DCN is 1, which holds SCN at 0, so MP18 conducts whenever MP17
does. These two stacks carry the two slowest arcs.

Without MN9 and MP18 the slowest arc at the minimum sizes drops from 290 to 245 ps at tt, and
the ratio to 1.155 at tt and 1.172 at ss (``no_mn9_mp18``, 0.596), and the sizing taken, with 0.42 um SCP and SCN gates, gives 0.980 and 0.982 at 0.582
in 23 sites (``leanest_q55_no_mn9_mp18``), still over 0.9. DETFF_X1 keeps the paper's stacked
output inverters, whose second device is what the switch-level proof and the topology rows
judged. A 38-device variant belongs in a later release as a cell of its own name, once its
switch-level check, the topology rows and the comparison have been run on its extracted
layout, because the redundancy rests on how CTP and SCP move against each other at the edges,
which only those runs judge.
