DETFF_X1 against sg13g2_dfrbp_1: clock-to-Q of every arc from one CLK and one D
.param vdd=1.2 half=2n ramp=125p

* Ramps are 0 to 100 % in 125 ps, so 10 to 90 % in 100 ps. Edges at their 50 % points: 1 and 2
* set both flip-flops to 0, 3 to 13 are judged.
.param e1={2n+ramp/2} e2={2n+ramp/2+1*half} e3={2n+ramp/2+2*half} e4={2n+ramp/2+3*half} e5={2n+ramp/2+4*half}
.param e6={2n+ramp/2+5*half} e7={2n+ramp/2+6*half} e8={2n+ramp/2+7*half} e9={2n+ramp/2+8*half}
.param e10={2n+ramp/2+9*half} e11={2n+ramp/2+10*half} e12={2n+ramp/2+11*half} e13={2n+ramp/2+12*half}

* Wiring estimate of DETFF_X1, from its column plan: each long net's trunk on Metal2, 0.20 um
* wide over Metal1, at 67.225 aF/um2 x 0.20 um + 2 x 49.543 aF/um = 0.1125 fF/um by the kit's
* extraction rules (python -m cadmux.cells.detff prints the trunks)
.param c_clk=1.000f c_d=0.701f c_ctn=0.650f c_ctp=0.650f c_qb=0.615f c_dcn=0.264f c_dcp=0.264f
.param c_scp=0.287f c_scn=0.230f

* Supply and inputs
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {2n} {ramp} {ramp} {half-ramp} {2*half})

* Bits taken at edges 3 to 13: 1 1 0 1 1 0 1 0 0 1 0. D moves 0.5 ns after an edge.
* DETFF_X1 (Q at both edges): rising CLK with Q rising at 3 and 9, Q falling at 5 and 13;
* falling CLK with Q rising at 6 and 12, Q falling at 8 and 10.
* sg13g2_dfrbp_1 (Q at rising edges, bits 1 0 1 1 0 0): Q rising at 3 and 7, falling at 5 and 11.
VD d 0 PWL(0 0
+ {e2+0.5n} 0 {e2+0.5n+ramp} {vdd}
+ {e4+0.5n} {vdd} {e4+0.5n+ramp} 0
+ {e5+0.5n} 0 {e5+0.5n+ramp} {vdd}
+ {e7+0.5n} {vdd} {e7+0.5n+ramp} 0
+ {e8+0.5n} 0 {e8+0.5n+ramp} {vdd}
+ {e9+0.5n} {vdd} {e9+0.5n+ramp} 0
+ {e11+0.5n} 0 {e11+0.5n+ramp} {vdd}
+ {e12+0.5n} {vdd} {e12+0.5n+ramp} 0)

* Cells, each Q into 10 fF, the kit cell's reset held inactive
X1 d clk qdet vdd 0 DETFF_X1
X2 qdff qndff clk d vdd vdd 0 sg13g2_dfrbp_1
CQDET qdet 0 10f
CQDFF qdff 0 10f

* Wiring estimate
CWCLK clk 0 {c_clk}
CWD d 0 {c_d}
CWCTN x1.ctn 0 {c_ctn}
CWCTP x1.ctp 0 {c_ctp}
CWQB x1.qb 0 {c_qb}
CWDCN x1.dcn 0 {c_dcn}
CWDCP x1.dcp 0 {c_dcp}
CWSCP x1.scp 0 {c_scp}
CWSCN x1.scn 0 {c_scn}

.tran 5p {e13+half}

* DETFF_X1 arcs, each Q crossing looked for only until the next edge that could move Q
.meas tran crossdet3 when v(qdet)={vdd/2} rise=1 from={e3} to={e4}
.meas tran det3 param='crossdet3-e3'
.meas tran crossdet9 when v(qdet)={vdd/2} rise=1 from={e9} to={e10}
.meas tran det9 param='crossdet9-e9'
.meas tran crossdet5 when v(qdet)={vdd/2} fall=1 from={e5} to={e6}
.meas tran det5 param='crossdet5-e5'
.meas tran crossdet13 when v(qdet)={vdd/2} fall=1 from={e13} to={e13+half}
.meas tran det13 param='crossdet13-e13'
.meas tran crossdet6 when v(qdet)={vdd/2} rise=1 from={e6} to={e7}
.meas tran det6 param='crossdet6-e6'
.meas tran crossdet12 when v(qdet)={vdd/2} rise=1 from={e12} to={e13}
.meas tran det12 param='crossdet12-e12'
.meas tran crossdet8 when v(qdet)={vdd/2} fall=1 from={e8} to={e9}
.meas tran det8 param='crossdet8-e8'
.meas tran crossdet10 when v(qdet)={vdd/2} fall=1 from={e10} to={e11}
.meas tran det10 param='crossdet10-e10'

* sg13g2_dfrbp_1 arcs
.meas tran crossdff3 when v(qdff)={vdd/2} rise=1 from={e3} to={e5}
.meas tran dff3 param='crossdff3-e3'
.meas tran crossdff7 when v(qdff)={vdd/2} rise=1 from={e7} to={e9}
.meas tran dff7 param='crossdff7-e7'
.meas tran crossdff5 when v(qdff)={vdd/2} fall=1 from={e5} to={e7}
.meas tran dff5 param='crossdff5-e5'
.meas tran crossdff11 when v(qdff)={vdd/2} fall=1 from={e11} to={e13}
.meas tran dff11 param='crossdff11-e11'

* Q at the end of each phase, against the bit of its last edge
.meas tran qd3 find v(qdet) at={e3+half-0.1n}
.meas tran qd4 find v(qdet) at={e4+half-0.1n}
.meas tran qd5 find v(qdet) at={e5+half-0.1n}
.meas tran qd6 find v(qdet) at={e6+half-0.1n}
.meas tran qd7 find v(qdet) at={e7+half-0.1n}
.meas tran qd8 find v(qdet) at={e8+half-0.1n}
.meas tran qd9 find v(qdet) at={e9+half-0.1n}
.meas tran qd10 find v(qdet) at={e10+half-0.1n}
.meas tran qd11 find v(qdet) at={e11+half-0.1n}
.meas tran qd12 find v(qdet) at={e12+half-0.1n}
.meas tran qd13 find v(qdet) at={e13+half-0.1n}
.meas tran qf3 find v(qdff) at={e4+half-0.1n}
.meas tran qf5 find v(qdff) at={e6+half-0.1n}
.meas tran qf7 find v(qdff) at={e8+half-0.1n}
.meas tran qf9 find v(qdff) at={e10+half-0.1n}
.meas tran qf11 find v(qdff) at={e12+half-0.1n}
.meas tran qf13 find v(qdff) at={e13+half-0.1n}

* Figures
.meas tran det_wrong param='(qd3<vdd/2)+(qd4<vdd/2)+(qd5>vdd/2)+(qd6<vdd/2)+(qd7<vdd/2)+(qd8>vdd/2)+(qd9<vdd/2)+(qd10>vdd/2)+(qd11>vdd/2)+(qd12<vdd/2)+(qd13>vdd/2)'
.meas tran dff_wrong param='(qf3<vdd/2)+(qf5>vdd/2)+(qf7<vdd/2)+(qf9<vdd/2)+(qf11>vdd/2)+(qf13>vdd/2)'
.meas tran det_rise_qrise_ps param='max(det3, det9)/1p'
.meas tran det_rise_qfall_ps param='max(det5, det13)/1p'
.meas tran det_fall_qrise_ps param='max(det6, det12)/1p'
.meas tran det_fall_qfall_ps param='max(det8, det10)/1p'
.meas tran dff_qrise_ps param='max(dff3, dff7)/1p'
.meas tran dff_qfall_ps param='max(dff5, dff11)/1p'
.meas tran det_slowest_ps param='max(max(det_rise_qrise_ps, det_rise_qfall_ps), max(det_fall_qrise_ps, det_fall_qfall_ps))'
.meas tran dff_slowest_ps param='max(dff_qrise_ps, dff_qfall_ps)'
.meas tran tcq_ratio param='det_slowest_ps/dff_slowest_ps'

.end
