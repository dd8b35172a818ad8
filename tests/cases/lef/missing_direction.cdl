* Case: a port without a direction
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
