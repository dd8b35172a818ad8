* Ideal cells whose slowest arcs are DETFF_X1's at rising CLK and sg13g2_dfrbp_1's with Q rising
.param detff_up_at_rise=170p detff_down_at_rise=100p detff_up_at_fall=120p detff_down_at_fall=155p
.param detff_shift=0 dfrbp_up=150p dfrbp_down=125p dfrbp_shift=0
.include cells.sp
