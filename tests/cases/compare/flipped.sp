* Ideal cells with the delays of the ideal case, each Q inverted across the judging point of edge 11
.param detff_up_at_rise=110p detff_down_at_rise=130p detff_up_at_fall=150p detff_down_at_fall=170p
.param detff_shift=0 dfrbp_up=140p dfrbp_down=160p dfrbp_shift=0
.include flops.sp

* Edge 11 is judged at 23.96 ns for DETFF_X1 and at 25.96 ns for sg13g2_dfrbp_1. Each window
* closes before the next CLK edge, so no clock-to-Q measure sees it.
.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK core_q VDD VSS ctp ctn scp scn dcn dcp SHIFTED_DETFF
BQ Q VSS V = time > 23n && time < 24n ? vdd - v(core_q) : v(core_q)
RQB qb VSS 1k
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XCORE D CLK core_q VDD VSS SHIFTED_DFF
BQ Q VSS V = time > 25n && time < 26n ? vdd - v(core_q) : v(core_q)
BQN Q_N VSS V = vdd - v(Q)
.ends
