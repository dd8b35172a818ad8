* EINV_X1: Y = !A while EN_N = 0, else high impedance
.SUBCKT EINV_X1 A EN_N Y VDD VSS
*.PININFO A:I EN_N:I Y:O VDD:B VSS:B
* Enable inverter
MN0 EN EN_N VSS VSS sg13_lv_nmos m=1 w=700n l=130n ng=1
MP0 EN EN_N VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
* Tri-state stack, enables on the supply side, P stack in two fingers
MN1 n1 EN VSS VSS sg13_lv_nmos m=1 w=700n l=130n ng=1
MN2 Y A n1 VSS sg13_lv_nmos m=1 w=700n l=130n ng=1
MP1 p1 EN_N VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2 Y A p1 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP3 p2 EN_N VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP4 Y A p2 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
.ENDS
