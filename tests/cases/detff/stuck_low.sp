* Ideal DETFF_X1 whose Q is tied to VSS
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK core_q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF
RSTUCK Q VSS 1
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
