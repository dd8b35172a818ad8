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
described in the section "Sizing". Stacks are listed from the rail, "-" for series and ","
for parallel, with each device's gate in parentheses.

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
the typical corner only, with 12 ns phases.

The figures below are from ``signoff run signoff/cadmux.toml`` on the schematic, all rows met.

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
     - 3.23
     - 2.48
     - 5
     - 0.95
   * - Supply current from 3 ns after each edge, 11 ns at 0.6 V (uA)
     - 1
     - 0.20
     - 0.12
     - 1
     - 0.006
   * - Longest QB gap (ps)
     - 200
     - 86
     - 125
     - 1500
     - 790
   * - DCN or DCP moved while held (% of VDD)
     - 25
     - 7.9
     - 7.4
     - 25
     - 18.2
   * - Longest keeper wait (ps)
     - 250
     - 85
     - 124
     - 1000
     - 680
   * - Clock-to-Q, rising CLK (ps)
     - 500
     - 225
     - 358
     - 4000
     - 2647
   * - Clock-to-Q, falling CLK (ps)
     - 500
     - 232
     - 364
     - 4000
     - 2612

The crowbar figure counts the supply current while opposite stacks of the two stages may
both conduct, a gate counting from a quarter of VDD past its off level. It includes the
charging current of that moment, so it bounds the crowbar charge from above. It is the only
row that sees the short-circuit current through the CLK-gated pair (MP10 and MN18) while CLK
ramps, because at VDD/2 those two never conduct together.

At 0.6 V the keeper wait (680 ps) is longer than the 0.3 ns after which D moves, so D moves
while DCN or DCP is held by charge alone. Q stays right and the node moves 18% of VDD at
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
     - 83.7 / 128.9
     - -0.3% / -0.5%
     - 0.0% / -0.6%
     - CLK
   * - fall, Q falls
     - tt / ss
     - 131.7 / 208.3
     - -0.1% / -0.1%
     - +9.6% / +10.6%
     - CLK
   * - fall, Q rises
     - tt / ss
     - 189.6 / 296.0
     - -0.2% / 0.0%
     - +123% / +123%
     - CTP (NOR)
   * - rise, Q falls
     - tt / ss
     - 191.4 / 301.8
     - +1.2% / +1.6%
     - +39% / +39%
     - CTN (NAND)

The percentages are the schematic's clock-to-Q over the copy's, less one. Against the ideal
switches the schematic is within 1.6% on every edge, inside the 5% bound. It is slower only
on the edge that waits for CTN, by 2.2 ps at tt and 4.9 ps at ss. Against ideal enables the
two edges that wait for a trigger take 39% to 123% longer, which is the cost of switching
the output stages without an inverted clock. It comes from the NOR's series P pull-up and
the NAND's series N pull-down.

The copy with ideal enables is also 10% faster on the falling edge that waits for CLK. Its
inverse of CLK turns MN10 on at that edge, where CTP stays 0 in the cell, and MN10 now sits
on QB. A trace at tt shows the middle net u6 at 0.59 V in the copy when MN10 turns on,
against -0.19 V in the cell, and QB 0.26 V ahead 20 ps after the edge. That row therefore
does not measure the cell's enables. We take the charge on u6 as the cause but have not
separated it from the gate coupling of MN10 and MP17 into QB.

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
     - 2.82
     - 11.24
     - 1.99
     - 9.36
   * - Clock-to-Q, rising and falling CLK (ps)
     - 191 / 190
     - 204 / 190
     - 302 / 296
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
     - 79 ps
     - 55 ps, lost
     - 78 ps
     - 55 ps, lost
   * - ss 1.08 V 125 C
     - 125 ps
     - 88 ps, lost
     - 122 ps
     - 85 ps, lost

``tests/test_detff_study.py`` repeats the tt high phase at 77, 78, 79 and 80 ps, which store
from 79 ps on. These widths go into Liberty as min_pulse_width with the characteriser.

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
