* Ideal DETFF_X1 with the core's own delays and 0.5 uA of leakage
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
