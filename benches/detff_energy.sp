DETFF_X1 against sg13g2_dfrbp_1: energy per data bit at equal data rate, 25 % activity
.param vdd=1.2 ramp=125p

* One data bit every 10 ns (100 Mbit/s). Bit k is taken at t(k) = 5 ns + k x 10 ns, by either
* edge of DETFF_X1's 50 MHz CLK and by the rising edge of sg13g2_dfrbp_1's 100 MHz CLK. D moves
* to bit k at 10 ns x k, halfway between two edges. Bits 0 to 3 settle the cells, bits 4 to 51
* are judged. Ramps are 10 to 90 % in 100 ps.
.param wstart=37.5n wstop=517.5n tstop=525n bits=48

* Wiring estimate of DETFF_X1, from its column plan: each long net's trunk on Metal2, 0.20 um
* wide over Metal1, at 67.225 aF/um2 x 0.20 um + 2 x 49.543 aF/um = 0.1125 fF/um by the kit's
* extraction rules (python -m cadmux.cells.detff prints the trunks)
.param c_clk=1.000f c_d=0.701f c_ctn=0.650f c_ctp=0.650f c_qb=0.615f c_dcn=0.264f c_dcp=0.264f
.param c_scp=0.287f c_scn=0.230f

* Ideal sources, drawing nothing that is counted
VCLK50 clk50 0 PULSE(0 {vdd} {5n-ramp/2} {ramp} {ramp} {10n-ramp} 20n)
VCLK100 clk100 0 PULSE(0 {vdd} {5n-ramp/2} {ramp} {ramp} {5n-ramp} 10n)

* Data: 12 of the 48 judged bits differ from the bit before, bits 8 10 11 12 17 20 28 32 34 35
* 40 46 (sorted(random.Random(1).sample(range(4, 52), 12)) in Python), so the activity is 25 %
VDATA d0 0 PWL(0 0
+ 80n 0 {80n+ramp} {vdd} 100n {vdd} {100n+ramp} 0 110n 0 {110n+ramp} {vdd} 120n {vdd} {120n+ramp} 0
+ 170n 0 {170n+ramp} {vdd} 200n {vdd} {200n+ramp} 0 280n 0 {280n+ramp} {vdd} 320n {vdd} {320n+ramp} 0
+ 340n 0 {340n+ramp} {vdd} 350n {vdd} {350n+ramp} 0 400n 0 {400n+ramp} {vdd} 460n {vdd} {460n+ramp} 0)

* Supplies: each cell, each driver pair and each unloaded reference pair has its own
VDET vdet 0 {vdd}
VDFF vdff 0 {vdd}
VDETCLK vdetclk 0 {vdd}
VDETD vdetd 0 {vdd}
VDFFCLK vdffclk 0 {vdd}
VDFFD vdffd 0 {vdd}
VREF50 vref50 0 {vdd}
VREF100 vref100 0 {vdd}
VREFD vrefd 0 {vdd}

* DETFF_X1, its CLK and D each through two INV_X1, Q into 10 fF
XDC1 clk50 dc1 vdetclk 0 INV_X1
XDC2 dc1 clkdet vdetclk 0 INV_X1
XDD1 d0 dd1 vdetd 0 INV_X1
XDD2 dd1 ddet vdetd 0 INV_X1
X1 ddet clkdet qdet vdet 0 DETFF_X1
CQDET qdet 0 10f

* Wiring estimate
CWCLK clkdet 0 {c_clk}
CWD ddet 0 {c_d}
CWCTN x1.ctn 0 {c_ctn}
CWCTP x1.ctp 0 {c_ctp}
CWQB x1.qb 0 {c_qb}
CWDCN x1.dcn 0 {c_dcn}
CWDCP x1.dcp 0 {c_dcp}
CWSCP x1.scp 0 {c_scp}
CWSCN x1.scn 0 {c_scn}

* sg13g2_dfrbp_1 alike, its reset held inactive
XFC1 clk100 fc1 vdffclk 0 INV_X1
XFC2 fc1 clkdff vdffclk 0 INV_X1
XFD1 d0 fd1 vdffd 0 INV_X1
XFD2 fd1 ddff vdffd 0 INV_X1
X2 qdff qndff clkdff ddff vdff vdff 0 sg13g2_dfrbp_1
CQDFF qdff 0 10f

* The same driver pairs with nothing on their outputs
XRC1 clk50 rc1 vref50 0 INV_X1
XRC2 rc1 rc2 vref50 0 INV_X1
XRF1 clk100 rf1 vref100 0 INV_X1
XRF2 rf1 rf2 vref100 0 INV_X1
XRD1 d0 rd1 vrefd 0 INV_X1
XRD2 rd1 rd2 vrefd 0 INV_X1

* Bits taken: D delayed by 8 ns through a matched lossless line, so that 8 ns after the edge
* of bit k it shows bit k. Q is judged 100 ps at a time from there, and each window in which Q
* is wrong adds one to the count.
TEXP d0 0 dexp 0 Z0=50 TD=8n
REXP dexp 0 50
VWIN win 0 PULSE(0 1 {45n+8n} 1p 1p 99p 10n)
BWDET wdet 0 V = v(win) * (((v(qdet) > vdd/2) != (v(dexp) > vdd/2)) ? 1 : 0)
BWDFF wdff 0 V = v(win) * (((v(qdff) > vdd/2) != (v(dexp) > vdd/2)) ? 1 : 0)

.tran 20p {tstop}

* Charge from each supply over the judged bits, from 2.5 ns after the edge of bit 3 to 2.5 ns
* after that of bit 51, while nothing switches. A source delivering current reads negative.
.meas tran q_det integ i(VDET) from={wstart} to={wstop}
.meas tran q_dff integ i(VDFF) from={wstart} to={wstop}
.meas tran q_detclk integ i(VDETCLK) from={wstart} to={wstop}
.meas tran q_detd integ i(VDETD) from={wstart} to={wstop}
.meas tran q_dffclk integ i(VDFFCLK) from={wstart} to={wstop}
.meas tran q_dffd integ i(VDFFD) from={wstart} to={wstop}
.meas tran q_ref50 integ i(VREF50) from={wstart} to={wstop}
.meas tran q_ref100 integ i(VREF100) from={wstart} to={wstop}
.meas tran q_refd integ i(VREFD) from={wstart} to={wstop}
.meas tran wrong_det integ v(wdet) from={wstart} to={tstop}
.meas tran wrong_dff integ v(wdff) from={wstart} to={tstop}

* Figures. A cell's energy is its own supply's, plus what its CLK and D drivers draw beyond the
* same drivers unloaded: E = -vdd x (q_cell + (q_clk - q_ref) + (q_d - q_refd)).
.meas tran det_fj_per_bit param='-vdd*(q_det + q_detclk - q_ref50 + q_detd - q_refd)/bits/1f'
.meas tran dff_fj_per_bit param='-vdd*(q_dff + q_dffclk - q_ref100 + q_dffd - q_refd)/bits/1f'
.meas tran energy_ratio param='det_fj_per_bit/dff_fj_per_bit'
.meas tran det_wrong_bits param='wrong_det/100p'
.meas tran dff_wrong_bits param='wrong_dff/100p'

.end
