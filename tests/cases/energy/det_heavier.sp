* Ideal cells, DETFF_X1 drawing more per bit than sg13g2_dfrbp_1
.param inv_self=2f
.param det_clk_pin=4f det_d_pin=2f det_leak=0.2u det_flip_from=0 det_flip_to=0
.param dff_clk_pin=1f dff_d_pin=1f dff_leak=0.05u dff_flip_from=0 dff_flip_to=0
.include cells.sp
