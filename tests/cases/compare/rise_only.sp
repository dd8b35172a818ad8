* Ideal DETFF_X1 that takes D at rising CLK edges only, against the ideal sg13g2_dfrbp_1
.param dfrbp_up=140p dfrbp_down=160p dfrbp_shift=0
.include flops.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS IDEAL_DFF up=120p down=110p
* Stand-ins for the wiring nets
RCTN ctn VSS 1k
RCTP ctp VSS 1k
RQB qb VSS 1k
RDCN dcn VSS 1k
RDCP dcp VSS 1k
RSCP scp VSS 1k
RSCN scn VSS 1k
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XCORE D CLK Q VDD VSS SHIFTED_DFF
BQN Q_N VSS V = vdd - v(Q)
.ends
