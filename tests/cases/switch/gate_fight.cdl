* fight_ab.cdl with Y driving an inverter, so the fight leaves a gate at X
.SUBCKT GATE_FIGHT A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 Z Y VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
