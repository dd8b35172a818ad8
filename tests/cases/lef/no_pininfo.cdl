* Case: a subcircuit without a PININFO line
.SUBCKT INV_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
