* Ideal DETFF_X1 whose DCN sits 60 mV and DCP 180 mV off their stored levels
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF dcn_dip=0.06 dcp_dip=0.18
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
