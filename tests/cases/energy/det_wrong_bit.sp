* Ideal cells, DETFF_X1 taking bit 8 inverted
.param inv_self=2f
.param det_clk_pin=2f det_d_pin=1f det_leak=0.1u det_flip_from=81n det_flip_to=89n
.param dff_clk_pin=2f dff_d_pin=1f dff_leak=0.1u dff_flip_from=0 dff_flip_to=0
.include cells.sp
