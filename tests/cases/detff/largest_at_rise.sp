* Ideal DETFF_X1 with its longest gap and keeper delay and most current after rising CLK edges, Q slower to rise
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF
+ up_at_rise=150p down_at_rise=90p up_at_fall=190p down_at_fall=110p
+ scn_on=200p ctn_on=150p scp_on=100p ctp_on=120p extra_high=0.3u
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
