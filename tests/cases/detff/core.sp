* Ideal dual-edge flip-flop core, every delay and supply current set by a parameter
.func conducting(gate) {min(1, max(0, 2 * gate / vdd - 0.5))}
.model latch sw vt={vdd/2} vh=0 ron=1k roff=1e12

* Copy of IN that rises after delay rise and falls after delay fall
.subckt SKEW in out vss rise=100p fall=100p
TRISE in vss late_rise vss Z0=50 TD={rise}
RRISE late_rise vss 50
TFALL in vss late_fall vss Z0=50 TD={fall}
RFALL late_fall vss 50
BOUT out vss V = rise >= fall ? min(v(late_rise), v(late_fall)) : max(v(late_rise), v(late_fall))
.ends

.subckt IDEAL_DETFF D CLK Q VDD VSS ctp ctn scp scn dcn dcp
+ up_at_rise=120p down_at_rise=120p up_at_fall=160p down_at_fall=160p
+ scn_on=60p scp_on=180p ctn_on=100p ctp_on=140p off=20p
+ leak=0.5u extra_high=0 extra_low=0 crowbar=0 dcn_dip=0 dcp_dip=0

* CLK copy, so that the 50 Ohm lines draw nothing from the bench's clock
BCLOCK clock VSS V = v(CLK)

* Latches
* Each closes 250 ps after its edge, once every net below has moved and before D moves at 300 ps.
* So every delay of the core, plus half the 50 ps ramp, must end before 250 ps.
TLATE clock VSS late VSS Z0=50 TD=250p
RLATE late VSS 50
SRISE D taken_at_rise VDD late latch
CRISE taken_at_rise VSS 10f
SFALL D taken_at_fall late VSS latch
CFALL taken_at_fall VSS 10f

* Clock copies
XUP clock up VSS SKEW rise={up_at_rise} fall={down_at_fall}
XDOWN clock down VSS SKEW rise={down_at_rise} fall={up_at_fall}
XCTP clock ctp_clock VSS SKEW rise={off} fall={ctp_on}
XCTN clock ctn_clock VSS SKEW rise={ctn_on} fall={off}
XSCP clock scp_clock VSS SKEW rise={off} fall={scp_on}
XSCN clock scn_clock VSS SKEW rise={scn_on} fall={off}

* Output
* Where the latches hold the same bit Q is that bit. Otherwise Q is UP while the rising edge's
* latch holds the 1, and the inverse of DOWN while the falling edge's latch does.
BQ Q VSS V = ((v(taken_at_rise) > vdd/2) == (v(taken_at_fall) > vdd/2)) ? vdd * (v(taken_at_rise) > vdd/2)
+ : ((v(taken_at_rise) > vdd/2) ? v(up) : vdd - v(down))

* Stage gate nets
BCTP ctp VSS V = (v(taken_at_fall) > vdd/2) * (vdd - v(ctp_clock))
BCTN ctn VSS V = vdd - (v(taken_at_rise) < vdd/2) * v(ctn_clock)
BSCP scp VSS V = vdd - (v(taken_at_fall) < vdd/2) * (vdd - v(scp_clock))
BSCN scn VSS V = (v(taken_at_rise) > vdd/2) * v(scn_clock)

* Storage nodes
* Each is the inverse of its latch's bit, moved dcn_dip or dcp_dip towards the other rail.
BDCN dcn VSS V = vdd - v(taken_at_rise) + (v(taken_at_rise) > vdd/2 ? dcn_dip : -dcn_dip)
BDCP dcp VSS V = vdd - v(taken_at_fall) + (v(taken_at_fall) > vdd/2 ? dcp_dip : -dcp_dip)

* Supply
RLEAK VDD VSS {vdd/leak}
BPHASE VDD VSS I = v(CLK) > vdd/2 ? extra_high : extra_low
* Crowbar while the upper pull-down and the lower pull-up conduct. Each gate scales it linearly
* from 0 a quarter of VDD past off to 1 a quarter of VDD short of on, so its charge is crowbar
* times the overlap at VDD/2 and none of it falls outside the bench's quarter-VDD window.
BCROWBAR VDD VSS I = crowbar * conducting(v(scp)) * conducting(v(ctp))
+ * conducting(vdd - v(ctn)) * conducting(vdd - v(scn))
.ends
