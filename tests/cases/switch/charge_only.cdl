* Inverter fed back to its own input through a pass gate that EN opens
* With EN = 1 the loop has no stable state, and with EN = 0 S only holds its charge.
.SUBCKT HOLD EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MN0 ENB EN VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 ENB EN VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 Y S VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 Y S VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 S EN Y VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 S ENB Y VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
