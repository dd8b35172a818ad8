* Pulse-shrinking ring without the input inverter: 20 gate-driving nets (limit 42 steps), 43 steps to settle after A rises
.SUBCKT SHRINK A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* Pulse generator, P is 0 for five steps after A rises
MNC1 c1 A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPC1 c1 A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNC2 c2 c1 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPC2 c2 c1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNC3 c3 c2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPC3 c3 c2 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNC4 c4 c3 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPC4 c4 c3 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNC5 c5 c4 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPC5 c5 c4 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNPA P A pm VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MNPB pm c5 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPPA P A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MPPB P c5 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* Ring of 14 inverting stages, into which P sets a pulse at r1
MNR1A r1 r0 m1 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MNR1B m1 P VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR1A r1 r0 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MPR1B r1 P VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR2 r2 r1 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR2 r2 r1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR3 r3 r2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR3 r3 r2 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR4 r4 r3 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR4 r4 r3 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR5 r5 r4 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR5 r5 r4 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR6 r6 r5 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR6 r6 r5 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR7 r7 r6 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR7 r7 r6 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR8 r8 r7 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR8 r8 r7 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR9 r9 r8 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR9 r9 r8 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR10 r10 r9 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR10 r10 r9 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR11 r11 r10 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR11 r11 r10 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR12 r12 r11 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR12 r12 r11 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNR13 r13 r12 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR13 r13 r12 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* r0 is low only while r13 and r11 are both high, so a pulse is two steps shorter each round
MNR0A r0 r13 m0 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MNR0B m0 r11 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPR0A r0 r13 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MPR0B r0 r11 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* Output
MNY Y r0 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPY Y r0 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
