DETFF_X1 topology bench: both edges, D moving after every edge and during hold
.param vdd=1.2 half=4n ramp=50p settle={half-1n}

* Edges at their 50 % points: 1 and 2 set both latches to 0, 3 to 12 are judged
.param e1={2n+ramp/2} e2={2n+ramp/2+1*half} e3={2n+ramp/2+2*half} e4={2n+ramp/2+3*half} e5={2n+ramp/2+4*half} e6={2n+ramp/2+5*half}
.param e7={2n+ramp/2+6*half} e8={2n+ramp/2+7*half} e9={2n+ramp/2+8*half} e10={2n+ramp/2+9*half} e11={2n+ramp/2+10*half} e12={2n+ramp/2+11*half}

* Wiring estimate of DETFF_X1, from its column plan: each long net's trunk on Metal2, 0.20 um
* wide over Metal1, at 67.225 aF/um2 x 0.20 um + 2 x 49.543 aF/um = 0.1125 fF/um by the kit's
* extraction rules (python -m cadmux.cells.detff prints the trunks)
.param c_clk=1.000f c_d=0.701f c_ctn=0.650f c_ctp=0.650f c_qb=0.615f c_dcn=0.264f c_dcp=0.264f
.param c_scp=0.287f c_scn=0.230f

* Supply and clock
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 2n {ramp} {ramp} {half-ramp} {2*half})

* Data
* Bits taken at edges 1 to 12: 0 0 1 0 0 1 1 1 0 0 1 0. D moves to the next bit 0.3 ns after
* each edge. Before edges 5, 6, 9 and 10 it also moves away 1 ns after the edge and back at 2 ns.
VD d 0 PWL(0 0
+ {e2+0.3n} 0 {e2+0.3n+ramp} {vdd}
+ {e3+0.3n} {vdd} {e3+0.3n+ramp} 0
+ {e4+1n} 0 {e4+1n+ramp} {vdd} {e4+2n} {vdd} {e4+2n+ramp} 0
+ {e5+0.3n} 0 {e5+0.3n+ramp} {vdd}
+ {e5+1n} {vdd} {e5+1n+ramp} 0 {e5+2n} 0 {e5+2n+ramp} {vdd}
+ {e8+0.3n} {vdd} {e8+0.3n+ramp} 0
+ {e8+1n} 0 {e8+1n+ramp} {vdd} {e8+2n} {vdd} {e8+2n+ramp} 0
+ {e9+1n} 0 {e9+1n+ramp} {vdd} {e9+2n} {vdd} {e9+2n+ramp} 0
+ {e10+0.3n} 0 {e10+0.3n+ramp} {vdd}
+ {e11+0.3n} {vdd} {e11+0.3n+ramp} 0)

* Cell under test, Q loaded by 5 fF
X1 d clk q vdd 0 DETFF_X1
CQ q 0 5f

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

* Output stages, judged from their gate nets at VDD/2
* The upper stage pulls QB up through CLK and SCP and down through SCP and CTP, the lower stage
* up through CTN and SCN and down through SCN and CLK. A fight is one stage pulling up while the
* other pulls down, and a gap is neither stage conducting.
BUP up 0 V = (v(clk) < vdd/2 && v(x1.scp) < vdd/2) ? 1 : 0
BUN un 0 V = (v(x1.scp) > vdd/2 && v(x1.ctp) > vdd/2) ? 1 : 0
BLP lp 0 V = (v(x1.ctn) < vdd/2 && v(x1.scn) < vdd/2) ? 1 : 0
BLN ln 0 V = (v(x1.scn) > vdd/2 && v(clk) > vdd/2) ? 1 : 0
BFIGHT fight 0 V = ((v(up) > 0.5 && v(ln) > 0.5) || (v(un) > 0.5 && v(lp) > 0.5)) ? 1 : 0
BGAP gap 0 V = (v(up) + v(un) + v(lp) + v(ln) < 0.5) ? 1 : 0

* Crowbar
* Supply current while opposite stacks may both conduct, a gate counting as soon as it is a
* quarter of VDD past its off level. It also holds the charging current of that moment, so it
* bounds the crowbar charge from above. The current is carried as a voltage in uA, because a
* node voltage is only solved to about 1 uV.
BMUP mup 0 V = (v(clk) < 0.75*vdd && v(x1.scp) < 0.75*vdd) ? 1 : 0
BMUN mun 0 V = (v(x1.scp) > 0.25*vdd && v(x1.ctp) > 0.25*vdd) ? 1 : 0
BMLP mlp 0 V = (v(x1.ctn) < 0.75*vdd && v(x1.scn) < 0.75*vdd) ? 1 : 0
BMLN mln 0 V = (v(x1.scn) > 0.25*vdd && v(clk) > 0.25*vdd) ? 1 : 0
HSUPPLY supply 0 VDD -1e6
BCROW crow 0 V = ((v(mup) > 0.5 && v(mln) > 0.5) || (v(mun) > 0.5 && v(mlp) > 0.5)) ? v(supply) : 0
BIDD idd 0 V = abs(v(supply))

.tran 5p {e12+half}

* Per judged edge: Q at the end of the phase, the gap and crowbar charge from the edge to then,
* the largest supply current from settle after the edge, and clock-to-Q where Q changes
.meas tran q3 find v(q) at={e3+half-0.1n}
.meas tran gap3 integ v(gap) from={e3-ramp/2} to={e3+half-0.1n}
.meas tran crow3 integ v(crow) from={e3-ramp/2} to={e3+half-0.1n}
.meas tran idd3 max v(idd) from={e3+settle} to={e3+half-0.1n}
.meas tran tcq3 trig at={e3} targ v(q) val={vdd/2} cross=1 td={e3}
.meas tran q4 find v(q) at={e4+half-0.1n}
.meas tran gap4 integ v(gap) from={e4-ramp/2} to={e4+half-0.1n}
.meas tran crow4 integ v(crow) from={e4-ramp/2} to={e4+half-0.1n}
.meas tran idd4 max v(idd) from={e4+settle} to={e4+half-0.1n}
.meas tran tcq4 trig at={e4} targ v(q) val={vdd/2} cross=1 td={e4}
.meas tran q5 find v(q) at={e5+half-0.1n}
.meas tran gap5 integ v(gap) from={e5-ramp/2} to={e5+half-0.1n}
.meas tran crow5 integ v(crow) from={e5-ramp/2} to={e5+half-0.1n}
.meas tran idd5 max v(idd) from={e5+settle} to={e5+half-0.1n}
.meas tran q6 find v(q) at={e6+half-0.1n}
.meas tran gap6 integ v(gap) from={e6-ramp/2} to={e6+half-0.1n}
.meas tran crow6 integ v(crow) from={e6-ramp/2} to={e6+half-0.1n}
.meas tran idd6 max v(idd) from={e6+settle} to={e6+half-0.1n}
.meas tran tcq6 trig at={e6} targ v(q) val={vdd/2} cross=1 td={e6}
.meas tran q7 find v(q) at={e7+half-0.1n}
.meas tran gap7 integ v(gap) from={e7-ramp/2} to={e7+half-0.1n}
.meas tran crow7 integ v(crow) from={e7-ramp/2} to={e7+half-0.1n}
.meas tran idd7 max v(idd) from={e7+settle} to={e7+half-0.1n}
.meas tran q8 find v(q) at={e8+half-0.1n}
.meas tran gap8 integ v(gap) from={e8-ramp/2} to={e8+half-0.1n}
.meas tran crow8 integ v(crow) from={e8-ramp/2} to={e8+half-0.1n}
.meas tran idd8 max v(idd) from={e8+settle} to={e8+half-0.1n}
.meas tran q9 find v(q) at={e9+half-0.1n}
.meas tran gap9 integ v(gap) from={e9-ramp/2} to={e9+half-0.1n}
.meas tran crow9 integ v(crow) from={e9-ramp/2} to={e9+half-0.1n}
.meas tran idd9 max v(idd) from={e9+settle} to={e9+half-0.1n}
.meas tran tcq9 trig at={e9} targ v(q) val={vdd/2} cross=1 td={e9}
.meas tran q10 find v(q) at={e10+half-0.1n}
.meas tran gap10 integ v(gap) from={e10-ramp/2} to={e10+half-0.1n}
.meas tran crow10 integ v(crow) from={e10-ramp/2} to={e10+half-0.1n}
.meas tran idd10 max v(idd) from={e10+settle} to={e10+half-0.1n}
.meas tran q11 find v(q) at={e11+half-0.1n}
.meas tran gap11 integ v(gap) from={e11-ramp/2} to={e11+half-0.1n}
.meas tran crow11 integ v(crow) from={e11-ramp/2} to={e11+half-0.1n}
.meas tran idd11 max v(idd) from={e11+settle} to={e11+half-0.1n}
.meas tran tcq11 trig at={e11} targ v(q) val={vdd/2} cross=1 td={e11}
.meas tran q12 find v(q) at={e12+half-0.1n}
.meas tran gap12 integ v(gap) from={e12-ramp/2} to={e12+half-0.1n}
.meas tran crow12 integ v(crow) from={e12-ramp/2} to={e12+half-0.1n}
.meas tran idd12 max v(idd) from={e12+settle} to={e12+half-0.1n}
.meas tran tcq12 trig at={e12} targ v(q) val={vdd/2} cross=1 td={e12}

* Keepers: from the edge to CTN falling (DCN held at 1) or CTP rising (DCP held at 0)
.meas tran keep5 trig at={e5} targ v(x1.ctn) val={vdd/2} fall=1 td={e5}
.meas tran keep9 trig at={e9} targ v(x1.ctn) val={vdd/2} fall=1 td={e9}
.meas tran keep6 trig at={e6} targ v(x1.ctp) val={vdd/2} rise=1 td={e6}
.meas tran keep8 trig at={e8} targ v(x1.ctp) val={vdd/2} rise=1 td={e8}

* Storage nodes: the furthest DCN (held after rising edges) and DCP (held after falling edges)
* move from their stored level until the next edge, with D moving meanwhile
.meas tran dcn3 max v(x1.dcn) from={e3} to={e3+half-0.1n}
.meas tran dcn5 min v(x1.dcn) from={e5} to={e5+half-0.1n}
.meas tran dcn7 max v(x1.dcn) from={e7} to={e7+half-0.1n}
.meas tran dcn9 min v(x1.dcn) from={e9} to={e9+half-0.1n}
.meas tran dcn11 max v(x1.dcn) from={e11} to={e11+half-0.1n}
.meas tran dcp4 min v(x1.dcp) from={e4} to={e4+half-0.1n}
.meas tran dcp6 max v(x1.dcp) from={e6} to={e6+half-0.1n}
.meas tran dcp8 max v(x1.dcp) from={e8} to={e8+half-0.1n}
.meas tran dcp10 min v(x1.dcp) from={e10} to={e10+half-0.1n}
.meas tran dcp12 min v(x1.dcp) from={e12} to={e12+half-0.1n}

* Figures
.meas tran overlap_all integ v(fight) from={e1} to={e12+half}
.meas tran wrong param='(q3<vdd/2)+(q4>vdd/2)+(q5>vdd/2)+(q6<vdd/2)+(q7<vdd/2)+(q8<vdd/2)+(q9>vdd/2)+(q10>vdd/2)+(q11<vdd/2)+(q12>vdd/2)'
.meas tran overlap_ps param='overlap_all/1p'
.meas tran gap_ps param='max(max(max(max(gap3, gap4), max(gap5, gap6)), max(max(gap7, gap8), max(gap9, gap10))), max(gap11, gap12))/1p'
.meas tran crowbar_fc param='max(max(max(max(crow3, crow4), max(crow5, crow6)), max(max(crow7, crow8), max(crow9, crow10))), max(crow11, crow12))*1e-6/1f'
.meas tran idd_ua param='max(max(max(max(idd3, idd4), max(idd5, idd6)), max(max(idd7, idd8), max(idd9, idd10))), max(idd11, idd12))'
.meas tran dip_pct param='100*max(max(max(dcn3, dcn7), max(dcn11, max(dcp6, dcp8))), vdd-min(min(min(dcn5, dcn9), min(dcp4, dcp10)), dcp12))/vdd'
.meas tran keeper_ps param='max(max(keep5, keep9), max(keep6, keep8))/1p'
.meas tran tcq_rise_ps param='max(max(tcq3, tcq9), tcq11)/1p'
.meas tran tcq_fall_ps param='max(max(tcq4, tcq6), tcq12)/1p'

.end
