* NAND2, extracted: subcircuit models, wiring capacitance, a resistor in Y, no PININFO
.subckt NAND2 A B Y VDD VSS
X0 Y.n1 A a_34_n VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=37.8f ps=0.6u w=0.42u
+ l=0.13u pre_layout=0
X1 a_34_n B VSS VSS sg13_lv_nmos ad=37.8f pd=0.6u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X2 VDD A Y.n1 VDD sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X3 Y.n1 B VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
R0 Y Y.n1 12.5
Cw0 A B 8.145e-17
Cw1 Y VSS 1.44e-17
Cw2 a_34_n VSS 3.9e-18
.ends NAND2
