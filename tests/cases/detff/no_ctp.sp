* Ideal DETFF_X1 whose inner net ctp is named ctq
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctq ctn scp scn dcn dcp IDEAL_DETFF
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
