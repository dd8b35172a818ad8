Drive resistance of INV_X1, EINV_X1 and MUX2_X1, and the select glitch of MUX2_X1
.param vdd=1.2 ramp=0.1n rise_at=1n fall_at=4n

* Supply
VDD vdd 0 {vdd}

* Inputs
* Every input ramps from 0 % to 100 % of VDD in 0.1 ns.
VINV10 a_inv10 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VINV20 a_inv20 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VEINV10 a_einv10 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VEINV20 a_einv20 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VMUX10 a_mux10 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VMUX20 a_mux20 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
* MUX2_X1 select, one edge for each instance: S rises at rise_at or falls at fall_at
VS1RISE s_1rise 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd})
VS1FALL s_1fall 0 PWL(0 {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VS0RISE s_0rise 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd})
VS0FALL s_0fall 0 PWL(0 {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* Cells under test, EN_N tied low
XINV10 a_inv10 y_inv10 vdd 0 INV_X1
XINV20 a_inv20 y_inv20 vdd 0 INV_X1
XEINV10 a_einv10 0 y_einv10 vdd 0 EINV_X1
XEINV20 a_einv20 0 y_einv20 vdd 0 EINV_X1

* MUX2_X1 drive through A0, with S and A1 tied low (ports A0 A1 S Y VDD VSS)
XMUX10 a_mux10 0 0 y_mux10 vdd 0 MUX2_X1
XMUX20 a_mux20 0 0 y_mux20 vdd 0 MUX2_X1

* MUX2_X1 select glitch: A0 = A1 tied to one rail while S switches once, each case on its own
XMUX1RISE vdd vdd s_1rise y_1rise vdd 0 MUX2_X1
XMUX1FALL vdd vdd s_1fall y_1fall vdd 0 MUX2_X1
XMUX0RISE 0 0 s_0rise y_0rise vdd 0 MUX2_X1
XMUX0FALL 0 0 s_0fall y_0fall vdd 0 MUX2_X1

* Loads
CINV10 y_inv10 0 10f
CINV20 y_inv20 0 20f
CEINV10 y_einv10 0 10f
CEINV20 y_einv20 0 20f
CMUX10 y_mux10 0 10f
CMUX20 y_mux20 0 20f
CMUX1RISE y_1rise 0 10f
CMUX1FALL y_1fall 0 10f
CMUX0RISE y_0rise 0 10f
CMUX0FALL y_0fall 0 10f

.tran 1p 7n

* Delays from 50 % of the input to 50 % of the output, in seconds
.meas tran inv_rise_10ff_s trig v(a_inv10) val={vdd/2} fall=1 targ v(y_inv10) val={vdd/2} rise=1
.meas tran inv_fall_10ff_s trig v(a_inv10) val={vdd/2} rise=1 targ v(y_inv10) val={vdd/2} fall=1
.meas tran inv_rise_20ff_s trig v(a_inv20) val={vdd/2} fall=1 targ v(y_inv20) val={vdd/2} rise=1
.meas tran inv_fall_20ff_s trig v(a_inv20) val={vdd/2} rise=1 targ v(y_inv20) val={vdd/2} fall=1
.meas tran einv_rise_10ff_s trig v(a_einv10) val={vdd/2} fall=1 targ v(y_einv10) val={vdd/2} rise=1
.meas tran einv_fall_10ff_s trig v(a_einv10) val={vdd/2} rise=1 targ v(y_einv10) val={vdd/2} fall=1
.meas tran einv_rise_20ff_s trig v(a_einv20) val={vdd/2} fall=1 targ v(y_einv20) val={vdd/2} rise=1
.meas tran einv_fall_20ff_s trig v(a_einv20) val={vdd/2} rise=1 targ v(y_einv20) val={vdd/2} fall=1
* MUX2_X1 does not invert: Y rises with A0
.meas tran mux_rise_10ff_s trig v(a_mux10) val={vdd/2} rise=1 targ v(y_mux10) val={vdd/2} rise=1
.meas tran mux_fall_10ff_s trig v(a_mux10) val={vdd/2} fall=1 targ v(y_mux10) val={vdd/2} fall=1
.meas tran mux_rise_20ff_s trig v(a_mux20) val={vdd/2} rise=1 targ v(y_mux20) val={vdd/2} rise=1
.meas tran mux_fall_20ff_s trig v(a_mux20) val={vdd/2} fall=1 targ v(y_mux20) val={vdd/2} fall=1

* Drive resistance
* The extra delay into 20 fF over 10 fF, divided by 10 fF and printed in kOhm.
.meas tran inv_rise_kohm param='(inv_rise_20ff_s-inv_rise_10ff_s)/10e-15/1e3'
.meas tran inv_fall_kohm param='(inv_fall_20ff_s-inv_fall_10ff_s)/10e-15/1e3'
.meas tran einv_rise_kohm param='(einv_rise_20ff_s-einv_rise_10ff_s)/10e-15/1e3'
.meas tran einv_fall_kohm param='(einv_fall_20ff_s-einv_fall_10ff_s)/10e-15/1e3'
.meas tran mux_rise_kohm param='(mux_rise_20ff_s-mux_rise_10ff_s)/10e-15/1e3'
.meas tran mux_fall_kohm param='(mux_fall_20ff_s-mux_fall_10ff_s)/10e-15/1e3'

* Ratios
.meas tran einv_rise_ratio param='einv_rise_kohm/inv_rise_kohm'
.meas tran einv_fall_ratio param='einv_fall_kohm/inv_fall_kohm'
.meas tran inv_balance param='inv_rise_10ff_s/inv_fall_10ff_s'
.meas tran mux_rise_ratio param='mux_rise_kohm/inv_rise_kohm'
.meas tran mux_fall_ratio param='mux_fall_kohm/inv_fall_kohm'

* MUX2_X1 select glitch
* Lowest and highest Y from its S edge to the end, in volts
.meas tran y_1rise_min min v(y_1rise) from={rise_at}
.meas tran y_1rise_max max v(y_1rise) from={rise_at}
.meas tran y_1fall_min min v(y_1fall) from={fall_at}
.meas tran y_1fall_max max v(y_1fall) from={fall_at}
.meas tran y_0rise_min min v(y_0rise) from={rise_at}
.meas tran y_0rise_max max v(y_0rise) from={rise_at}
.meas tran y_0fall_min min v(y_0fall) from={fall_at}
.meas tran y_0fall_max max v(y_0fall) from={fall_at}
* Furthest Y moves from the rail it holds, either way, in percent of VDD; never negative
.meas tran mux_glitch_1rise_pct param='100*max(vdd-y_1rise_min, y_1rise_max-vdd)/vdd'
.meas tran mux_glitch_1fall_pct param='100*max(vdd-y_1fall_min, y_1fall_max-vdd)/vdd'
.meas tran mux_glitch_0rise_pct param='100*max(-y_0rise_min, y_0rise_max)/vdd'
.meas tran mux_glitch_0fall_pct param='100*max(-y_0fall_min, y_0fall_max)/vdd'
.meas tran mux_glitch_pct param='max(max(mux_glitch_1rise_pct, mux_glitch_1fall_pct), max(mux_glitch_0rise_pct, mux_glitch_0fall_pct))'

.end
