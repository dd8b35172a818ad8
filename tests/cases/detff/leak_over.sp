* Ideal DETFF_X1 leaking 1.05 uA from VDD to VSS
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF leak=1.05u
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
