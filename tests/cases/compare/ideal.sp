* Ideal cells with four distinct DETFF_X1 arcs and two distinct sg13g2_dfrbp_1 arcs
.param detff_up_at_rise=110p detff_down_at_rise=130p detff_up_at_fall=150p detff_down_at_fall=170p
.param detff_shift=0 dfrbp_up=140p dfrbp_down=160p dfrbp_shift=0
.include cells.sp
