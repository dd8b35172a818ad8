* Ideal cells with an EINV_X1 output that never falls and a MUX2_X1 output that never rises
.model rise_inv sw vt={vdd/2} vh=0 ron=6k roff=1e12
.model fall_inv sw vt={vdd/2} vh=0 ron=4k roff=1e12
.model rise_einv sw vt={vdd/2} vh=0 ron=8k roff=1e12
.model fall_mux sw vt={vdd/2} vh=0 ron=5k roff=1e12
.model select_mux sw vt={0.6*vdd} vh=0 ron=1 roff=1e12

.subckt INV_X1 A Y VDD VSS
SUP Y VDD VDD A rise_inv
SDOWN Y VSS A VSS fall_inv
.ends

.subckt EINV_X1 A EN_N Y VDD VSS
SUP Y VDD VDD A rise_einv
.ends

.subckt MUX2_X1 A0 A1 S Y VDD VSS
SDOWN0 d0 VSS VDD A0 fall_mux
SSELD0 Y d0 VDD S select_mux
SDOWN1 d1 VSS VDD A1 fall_mux
SSELD1 Y d1 S VSS select_mux
.ends
