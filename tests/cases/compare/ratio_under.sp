* Ideal cells whose slowest arcs are 133.5 ps against 150 ps, a ratio of 0.89
.param detff_up_at_rise=133.5p detff_down_at_rise=100p detff_up_at_fall=110p detff_down_at_fall=120p
.param detff_shift=0 dfrbp_up=150p dfrbp_down=120p dfrbp_shift=0
.include cells.sp
