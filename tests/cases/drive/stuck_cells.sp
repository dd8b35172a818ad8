* Ideal cells with an EINV_X1 output that never falls
.model rise_inv sw vt={vdd/2} vh=0 ron=6k roff=1e12
.model fall_inv sw vt={vdd/2} vh=0 ron=4k roff=1e12
.model rise_einv sw vt={vdd/2} vh=0 ron=8k roff=1e12

.subckt INV_X1 A Y VDD VSS
SUP Y VDD VDD A rise_inv
SDOWN Y VSS A VSS fall_inv
.ends

.subckt EINV_X1 A EN_N Y VDD VSS
SUP Y VDD VDD A rise_einv
.ends
