* Ideal cells whose arcs are 30 ps slower at the later of each arc's two edges
.param detff_up_at_rise=100p detff_down_at_rise=140p detff_up_at_fall=110p detff_down_at_fall=120p
.param detff_shift=30p dfrbp_up=120p dfrbp_down=100p dfrbp_shift=30p
.include cells.sp
