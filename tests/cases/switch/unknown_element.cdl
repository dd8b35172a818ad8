* Inverter with an antenna diode on its input
.SUBCKT INV A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
D0 VSS A dantenna l=780n w=780n
.ENDS
