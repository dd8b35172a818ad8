Drive resistance of INV_X1 and EINV_X1
.param vdd=1.2 ramp=0.1n rise_at=1n fall_at=4n

* Supply
VDD vdd 0 {vdd}

* Inputs
* Every input ramps from 0 % to 100 % of VDD in 0.1 ns.
VINV10 a_inv10 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VINV20 a_inv20 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VEINV10 a_einv10 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
VEINV20 a_einv20 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* Cells under test, EN_N tied low
XINV10 a_inv10 y_inv10 vdd 0 INV_X1
XINV20 a_inv20 y_inv20 vdd 0 INV_X1
XEINV10 a_einv10 0 y_einv10 vdd 0 EINV_X1
XEINV20 a_einv20 0 y_einv20 vdd 0 EINV_X1

* Loads
CINV10 y_inv10 0 10f
CINV20 y_inv20 0 20f
CEINV10 y_einv10 0 10f
CEINV20 y_einv20 0 20f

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

* Drive resistance
* The extra delay into 20 fF over 10 fF, divided by 10 fF and printed in kOhm.
.meas tran inv_rise_kohm param='(inv_rise_20ff_s-inv_rise_10ff_s)/10e-15/1e3'
.meas tran inv_fall_kohm param='(inv_fall_20ff_s-inv_fall_10ff_s)/10e-15/1e3'
.meas tran einv_rise_kohm param='(einv_rise_20ff_s-einv_rise_10ff_s)/10e-15/1e3'
.meas tran einv_fall_kohm param='(einv_fall_20ff_s-einv_fall_10ff_s)/10e-15/1e3'

* Ratios
.meas tran einv_rise_ratio param='einv_rise_kohm/inv_rise_kohm'
.meas tran einv_fall_ratio param='einv_fall_kohm/inv_fall_kohm'
.meas tran inv_balance param='inv_rise_10ff_s/inv_fall_10ff_s'

.end
