* Y is an inverter of A and is also pulled down by AD, which is A through two inverters
* When A falls, the inverter pulls Y up at once while AD still holds it down for two steps.
.SUBCKT TFIGHT A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 AD AB VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 AD AB VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN3 Y AD VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
