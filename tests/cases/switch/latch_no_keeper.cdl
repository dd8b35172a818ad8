* Latch open while CLK = 1: a clocked inverter into an inverter, with no keeper on S
.SUBCKT LATCH D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* Clocked inverter
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP2 S CLKB p1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 S D n1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 n1 CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* Output inverter
MN3 Q S VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3 Q S VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
