* Case: a PININFO entry with an unknown direction
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
.ENDS
