* Chain of six inverters from A to Y
.SUBCKT CHAIN6 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 c1 A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 c1 A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 c2 c1 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 c2 c1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN3 c3 c2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3 c3 c2 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN4 c4 c3 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP4 c4 c3 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN5 c5 c4 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP5 c5 c4 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN6 Y c5 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP6 Y c5 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
