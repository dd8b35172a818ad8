* Deliberate test copy of cells/DETFF_X1.cdl with MP9 (the pull-up of SCP gated by CTN) removed
* DETFF_X1: Q takes D at both edges of CLK (SSPC DET-FF, single-phase, static)
.SUBCKT DETFF_X1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* Trigger gates, CTP = NOR(CLK, DCP) and CTN = NAND(CLK, DCN), each series stack with CLK next to
* its output
MP0 CTP CLK tp VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1 tp DCP VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN0 CTP CLK VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MN1 CTP DCP VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MP2 CTN CLK VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP3 CTN DCN VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 CTN CLK tn VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MN3 tn DCN VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
* Upper latch, open while CLK = 1: input stage, DCP keepers, SCP gate, and the output stage with its
* CLK and CTP devices next to QB
MP4 u1 CTP VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP5 DCP D u1 VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN4 DCP D u2 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN5 u2 CLK VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN6 DCP CTP VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP6 u3 CLK VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP7 DCP SCP u3 VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP8 SCP DCP VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN7 SCP DCP u4 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN8 u4 CTN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP10 QB CLK u5 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP11 u5 SCP VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN9 u6 SCP VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MN10 QB CTP u6 VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
* Lower latch, open while CLK = 0: input stage, DCN keepers, SCN gate, and the output stage with its
* CTN and CLK devices next to QB
MP12 l1 CLK VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP13 DCN D l1 VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN11 DCN D l2 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN12 l2 CTN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP14 DCN CTN VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN13 DCN SCN l3 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN14 l3 CLK VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP15 l4 CTP VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP16 SCN DCN l4 VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN15 SCN DCN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN16 SCN CTP VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP17 QB CTN l5 VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP18 l5 SCN VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN17 l6 SCN VSS VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
MN18 QB CLK l6 VSS sg13_lv_nmos m=1 w=770n l=130n ng=1
* Output inverter
MP19 Q QB VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MN19 Q QB VSS VSS sg13_lv_nmos m=1 w=550n l=130n ng=1
.ENDS
