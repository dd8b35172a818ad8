* Ideal DETFF_X1 with its longest gap and keeper delay and most current after falling CLK edges, Q slower to fall
.include core.sp

.subckt DETFF_X1 D CLK Q VDD VSS
XCORE D CLK Q VDD VSS ctp ctn scp scn dcn dcp IDEAL_DETFF
+ up_at_rise=90p down_at_rise=170p up_at_fall=130p down_at_fall=200p
+ scn_on=100p ctn_on=120p scp_on=190p ctp_on=160p extra_low=0.2u
* QB stands in for the net that carries the bench's wiring estimate
RQB qb VSS 1k
.ends
