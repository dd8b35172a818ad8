* Ideal cells, DETFF_X1 taking bits 3 and 4 inverted and sg13g2_dfrbp_1 bit 51
.param inv_self=2f
.param det_clk_pin=2f det_d_pin=1f det_leak=0.1u det_flip_from=31n det_flip_to=49n
.param dff_clk_pin=2f dff_d_pin=1f dff_leak=0.1u dff_flip_from=511n dff_flip_to=519n
.include cells.sp
