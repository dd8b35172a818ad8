* Ideal cells whose slowest arcs are DETFF_X1's at falling CLK and sg13g2_dfrbp_1's with Q falling
.param detff_up_at_rise=100p detff_down_at_rise=160p detff_up_at_fall=175p detff_down_at_fall=130p
.param detff_shift=0 dfrbp_up=115p dfrbp_down=145p dfrbp_shift=0
.include cells.sp
