* Ideal DETFF_X1 leaking 0.95 uA from VDD to VSS
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF leak=0.95u
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
