DETFF_X1 minimum CLK pulse: one short phase with D opposite to the opening latch's old bit
.param vdd=1.2 high=1 width=200p ramp=20p settle=3n

* CLK levels for a high pulse (high = 1) or a low pulse (high = 0)
.param rest={high ? 0 : vdd} pulse={high ? vdd : 0}

* A long pulse stores 0 in the latch that opens with the short one, then D goes to 1. The short
* pulse starts at 6 ns, its width taken between 50 % points.
.param t1=6n t2={t1+width}
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 {rest} {1n-ramp/2} {rest} {1n+ramp/2} {pulse} {3n-ramp/2} {pulse} {3n+ramp/2} {rest}
+ {t1-ramp/2} {rest} {t1+ramp/2} {pulse} {t2-ramp/2} {pulse} {t2+ramp/2} {rest})
VD d 0 PWL(0 0 4n 0 {4n+ramp} {vdd})

X1 d clk q vdd 0 DETFF_X1
CQ q 0 5f

.tran 5p {t2+settle+0.1n}

* Q once the short pulse has closed
.meas tran q_end find v(q) at={t2+settle}

.end
