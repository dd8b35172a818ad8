* Ideal flip-flops for the DETFF_X1 against sg13g2_dfrbp_1 bench, every arc delay set by a parameter
.include ../detff/core.sp

* Every core's latches close 250 ps after the edge. With the bench's 125 ps ramps a Q ramp ends
* half a ramp after its delay, so no delay here may exceed 187 ps.

* Rising-edge flip-flop
* The master follows D while CLK is low and the slave follows the master while CLK is high, each
* switching 250 ps after the edge as in the dual-edge core. Where the two differ Q is UP while the
* master holds the 1 and the inverse of DOWN while it holds the 0.
.subckt IDEAL_DFF D CLK Q VDD VSS up=150p down=150p
BCLOCK clock VSS V = v(CLK)
TLATE clock VSS late VSS Z0=50 TD=250p
RLATE late VSS 50
SMASTER D master VDD late latch
CMASTER master VSS 10f
BHELD held VSS V = v(master)
SSLAVE held slave late VSS latch
CSLAVE slave VSS 10f
XUP clock up VSS SKEW rise={up} fall=20p
XDOWN clock down VSS SKEW rise={down} fall=20p
BQ Q VSS V = ((v(master) > vdd/2) == (v(slave) > vdd/2)) ? vdd * (v(slave) > vdd/2)
+ : ((v(master) > vdd/2) ? v(up) : vdd - v(down))
.ends

* Dual-edge flip-flop whose arcs are detff_shift slower from 17 ns on
* The change falls between the bench's edges 8 and 9, while CLK is low and Q settled, so edges
* 3, 5, 6 and 8 take the first delays and edges 9, 10, 12 and 13 the shifted ones.
.subckt SHIFTED_DETFF D CLK Q VDD VSS ctp ctn scp scn dcn dcp
XEARLY D CLK q_early VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF
+ up_at_rise={detff_up_at_rise} down_at_rise={detff_down_at_rise}
+ up_at_fall={detff_up_at_fall} down_at_fall={detff_down_at_fall}
XLATE D CLK q_late VDD VSS late_ctp late_ctn late_scp late_scn late_dcn late_dcp IDEAL_DETFF
+ up_at_rise={detff_up_at_rise+detff_shift} down_at_rise={detff_down_at_rise+detff_shift}
+ up_at_fall={detff_up_at_fall+detff_shift} down_at_fall={detff_down_at_fall+detff_shift}
BQ Q VSS V = time < 17n ? v(q_early) : v(q_late)
.ends

* Rising-edge flip-flop whose arcs are dfrbp_shift slower from 13 ns on
* The change falls between the bench's edges 6 and 7, while CLK is low and Q settled, so edges 3
* and 5 take the first delays and edges 7 and 11 the shifted ones.
.subckt SHIFTED_DFF D CLK Q VDD VSS
XEARLY D CLK q_early VDD VSS IDEAL_DFF up={dfrbp_up} down={dfrbp_down}
XLATE D CLK q_late VDD VSS IDEAL_DFF up={dfrbp_up+dfrbp_shift} down={dfrbp_down+dfrbp_shift}
BQ Q VSS V = time < 13n ? v(q_early) : v(q_late)
.ends
