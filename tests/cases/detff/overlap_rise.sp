* Ideal DETFF_X1 whose stages fight longest at a rising CLK edge, drawing 100 uA meanwhile
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF off=150p ctn_on=70p ctp_on=110p crowbar=100u
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
