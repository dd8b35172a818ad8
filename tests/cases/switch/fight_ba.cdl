* fight_ab.cdl with the inputs and devices in the other order
.SUBCKT FIGHT B A Y VDD VSS
*.PININFO B:I A:I Y:O VDD:B VSS:B
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
