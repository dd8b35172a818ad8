* MUX2_X1: Y = S ? A1 : A0
.SUBCKT MUX2_X1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* Select inverter
MN0 SN S VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 SN S VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* Tri-state leg of A0, enabled while S = 0
MN1 n1 A0 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 Z SN n1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 p0 S VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2 Z A0 p0 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* Tri-state leg of A1, enabled while S = 1
MN3 Z A1 n2 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN4 n2 S VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3 Z SN p1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP4 p1 A1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* Output inverter
MN5 Y Z VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP5 Y Z VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
.ENDS
