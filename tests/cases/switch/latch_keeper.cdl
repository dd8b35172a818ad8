* Latch open while CLK = 1, with a clocked feedback keeper from Q to S
* The keeper's N stack shares its middle net n1 with that of the clocked inverter, so that the
* pull-down is (D + CLKB)(CLK + Q) and S has a path in every step of a CLK edge. The price is a
* glitch on S and Q at the rising edge with S = 1 and D = 0, while CLK and CLKB are both 1.
.SUBCKT LATCH D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* Clocked inverter
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP2 S CLKB p1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 S D n1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 n1 CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* Keeper
MP4 p2 Q VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP5 S CLK p2 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN4 S CLKB n1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN5 n1 Q VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* Output inverter
MN3 Q S VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3 Q S VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
