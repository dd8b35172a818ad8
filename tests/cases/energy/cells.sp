* Ideal INV_X1, DETFF_X1 and sg13g2_dfrbp_1 whose supply charge is set by parameters

* ngspice's INTEG takes Simpson's rules over runs of equal steps, and so misreads the charge of an
* edge much faster than the bench's 20 ps step (16 % low with 1 kOhm switches). The inverters
* switch through 50 kOhm, so that every edge spans several steps.
.model inv_switch sw vt={vdd/2} vh=0 ron=50k roff=1e12
.model latch sw vt={vdd/2} vh=0 ron=1k roff=1e12

* Output switched to a rail at the input's 50 % point, so the supply gives exactly the charge of
* what the output charges, its own inv_self included
.subckt INV_X1 A Y VDD VSS
SUP Y VDD VDD A inv_switch
SDOWN Y VSS A VSS inv_switch
CSELF Y VSS {inv_self}
.ends

* Pins and inputs read through copies, so that CLK and D load the bench with their capacitors
* alone. From flip_from to flip_to the copy of D is inverted, and a bit taken meanwhile is wrong.
.subckt PINS D CLK clock data VSS clk_pin=1f d_pin=1f flip_from=0 flip_to=0
CCLK CLK VSS {clk_pin}
CD D VSS {d_pin}
BCLOCK clock VSS V = v(CLK)
BDATA data VSS V = (time > flip_from && time < flip_to) ? vdd - v(D) : v(D)
.ends

* Dual-edge: one latch takes D at the rising edge, one at the falling edge, and Q shows the one
* holding. The nets that the bench loads with wiring are held at VSS, so they draw nothing.
.subckt DETFF_X1 D CLK Q VDD VSS
XPINS D CLK clock data VSS PINS clk_pin={det_clk_pin} d_pin={det_d_pin}
+ flip_from={det_flip_from} flip_to={det_flip_to}
SRISE data taken_at_rise VDD clock latch
CRISE taken_at_rise VSS 10f
SFALL data taken_at_fall clock VSS latch
CFALL taken_at_fall VSS 10f
BQ Q VSS V = v(clock) > vdd/2 ? v(taken_at_rise) : v(taken_at_fall)
RLEAK VDD VSS {vdd/det_leak}

* Wired nets
RCTN ctn VSS 1k
RCTP ctp VSS 1k
RQB qb VSS 1k
RDCN dcn VSS 1k
RDCP dcp VSS 1k
RSCP scp VSS 1k
RSCN scn VSS 1k
.ends

* Rising edge: master open while CLK is low, slave while it is high. The slave reads a copy of
* the master, so that the two hold capacitors never share charge. RESET_B is not modelled.
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XPINS D CLK clock data VSS PINS clk_pin={dff_clk_pin} d_pin={dff_d_pin}
+ flip_from={dff_flip_from} flip_to={dff_flip_to}
SMASTER data master VDD clock latch
CMASTER master VSS 10f
BMASTER master_copy VSS V = v(master)
SSLAVE master_copy slave clock VSS latch
CSLAVE slave VSS 10f
BQ Q VSS V = v(slave)
BQN Q_N VSS V = vdd - v(slave)
RLEAK VDD VSS {vdd/dff_leak}
.ends
