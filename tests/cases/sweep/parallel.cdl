* INV_X1 drawn as two parallel inverters, upper-case model on one device
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN1 Y A VSS VSS SG13_LV_NMOS m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS INV_X1
