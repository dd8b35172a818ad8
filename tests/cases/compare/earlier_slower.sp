* Ideal cells whose arcs are 30 ps slower at the earlier of each arc's two edges
.param detff_up_at_rise=130p detff_down_at_rise=170p detff_up_at_fall=140p detff_down_at_fall=150p
.param detff_shift=-30p dfrbp_up=150p dfrbp_down=130p dfrbp_shift=-30p
.include cells.sp
