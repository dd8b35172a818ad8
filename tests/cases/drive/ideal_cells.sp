* Ideal cells whose output is a resistor switched to a rail at the input's 50 % point
.model rise_inv sw vt={vdd/2} vh=0 ron=6k roff=1e12
.model fall_inv sw vt={vdd/2} vh=0 ron=4k roff=1e12
.model rise_einv sw vt={vdd/2} vh=0 ron=8k roff=1e12
.model fall_einv sw vt={vdd/2} vh=0 ron=5k roff=1e12

.subckt INV_X1 A Y VDD VSS
SUP Y VDD VDD A rise_inv
SDOWN Y VSS A VSS fall_inv
.ends

.subckt EINV_X1 A EN_N Y VDD VSS
SUP Y VDD VDD A rise_einv
SDOWN Y VSS A VSS fall_einv
.ends

* Ideal MUX2_X1, Y = S ? A1 : A0, without inversion: Y is switched to a rail through the data
* switch of the selected input, 9k up and 5k down, in series with a select switch of 1 Ohm.
* The select switches break before they make: S = 0 selects A0 below 40 % of VDD, S = 1 selects
* A1 above 60 %. Between the two, Y is tied through 4 Ohm to a glitch level that lies the given
* percentage of VDD off the rail of A0, so a run reads back exactly the glitch it is given; each
* of the four cases (A0 = 1 or 0, S rising or falling) has its own. A switch with hysteresis on S
* tells the edges apart: it turns on above 70 % and off below 30 %, so inside the window it is
* still off while S rises and still on while S falls.
.param mux_glitch_1rise=2 mux_glitch_1fall=3 mux_glitch_0rise=4 mux_glitch_0fall=5
.model rise_mux sw vt={vdd/2} vh=0 ron=9k roff=1e12
.model fall_mux sw vt={vdd/2} vh=0 ron=5k roff=1e12
.model select_mux sw vt={0.6*vdd} vh=0 ron=1 roff=1e12
.model window_mux sw vt={0.4*vdd} vh=0 ron=50 roff=1e12
.model data_mux sw vt={vdd/2} vh=0 ron=50 roff=1e12
.model edge_mux sw vt={vdd/2} vh={0.2*vdd} ron=50 roff=1e12

.subckt MUX2_X1 A0 A1 S Y VDD VSS
* A0 leg, on while S < 0.4 VDD
SUP0 VDD u0 A0 VSS rise_mux
SDOWN0 d0 VSS VDD A0 fall_mux
SSELU0 u0 Y VDD S select_mux
SSELD0 Y d0 VDD S select_mux
* A1 leg, on while S > 0.6 VDD
SUP1 VDD u1 A1 VSS rise_mux
SDOWN1 d1 VSS VDD A1 fall_mux
SSELU1 u1 Y S VSS select_mux
SSELD1 Y d1 S VSS select_mux
* Glitch window, 0.4 VDD < S < 0.6 VDD
SWINLO Y w1 S VSS window_mux
SWINHI w1 w VDD S window_mux
* Level of A0, then the edge: EDGER is on while S rises, EDGEF while S falls
SDATA1 w h1 A0 VSS data_mux
SDATA0 w h0 VDD A0 data_mux
SEDGE1R h1 g1r VDD S edge_mux
SEDGE1F h1 g1f S VSS edge_mux
SEDGE0R h0 g0r VDD S edge_mux
SEDGE0F h0 g0f S VSS edge_mux
EG1R g1r VSS VDD VSS {1-mux_glitch_1rise/100}
EG1F g1f VSS VDD VSS {1-mux_glitch_1fall/100}
EG0R g0r VSS VDD VSS {mux_glitch_0rise/100}
EG0F g0f VSS VDD VSS {mux_glitch_0fall/100}
.ends
