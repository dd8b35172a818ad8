* INV_X1 as an instance of another subcircuit
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A Y VDD VSS INV_CORE
.ENDS
