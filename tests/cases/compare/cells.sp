* Ideal DETFF_X1 and sg13g2_dfrbp_1 with the delays of the detff_ and dfrbp_ parameters
.include flops.sp

* QB stands in for a wiring net that the core lacks
.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp SHIFTED_DETFF
RQB qb VSS 1k
.ends

* RESET_B is held inactive by the bench
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XCORE D CLK Q VDD VSS SHIFTED_DFF
BQN Q_N VSS V = vdd - v(Q)
.ends
