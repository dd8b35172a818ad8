* Ring of three inverting stages, a NAND with EN and two inverters, which runs while EN = 1
.SUBCKT RING3 EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MN0 n1 EN m1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN1 m1 n3 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 n1 EN VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP1 n1 n3 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 n2 n1 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 n2 n1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN4 Y n3 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP4 Y n3 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
