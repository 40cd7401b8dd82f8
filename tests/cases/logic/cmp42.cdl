* cmp42: 4:2 compressor, four XOR2 of the sedge_xor2_1 topology and two static multiplexers
* (AOI22 and inverter), 64 devices
.SUBCKT cmp42 SUM COUT CARRY X1 X2 X3 X4 CIN VDD VSS
*.PININFO X1:I X2:I X3:I X4:I CIN:I SUM:O COUT:O CARRY:O VDD:B VSS:B
* x12 = X1 ^ X2
MN0 x12_nor X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 x12_nor X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 x12_stack_p X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 x12_nor X2 x12_stack_p VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 x12 x12_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 x12 X2 x12_stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 x12_stack_n X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 x12_pull_up X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 x12_pull_up X2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 x12 x12_nor x12_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
* x34 = X3 ^ X4
MN5 x34_nor X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 x34_nor X4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 x34_stack_p X3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP6 x34_nor X4 x34_stack_p VDD sg13_lv_pmos w=1.12u l=0.13u
MN7 x34 x34_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 x34 X4 x34_stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN9 x34_stack_n X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP7 x34_pull_up X3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP8 x34_pull_up X4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP9 x34 x34_nor x34_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
* x1234 = x12 ^ x34
MN10 x1234_nor x12 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN11 x1234_nor x34 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP10 x1234_stack_p x12 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP11 x1234_nor x34 x1234_stack_p VDD sg13_lv_pmos w=1.12u l=0.13u
MN12 x1234 x1234_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN13 x1234 x34 x1234_stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN14 x1234_stack_n x12 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP12 x1234_pull_up x12 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP13 x1234_pull_up x34 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP14 x1234 x1234_nor x1234_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
* SUM = x1234 ^ CIN
MN15 sum_nor x1234 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN16 sum_nor CIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP15 sum_stack_p x1234 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP16 sum_nor CIN sum_stack_p VDD sg13_lv_pmos w=1.12u l=0.13u
MN17 SUM sum_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN18 SUM CIN sum_stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN19 sum_stack_n x1234 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 sum_pull_up x1234 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP18 sum_pull_up CIN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP19 SUM sum_nor sum_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
* COUT = x12 ? X3 : X1
MN20 cout_sel_n x12 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP20 cout_sel_n x12 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN21 cout_n x12 cout_stack_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN22 cout_stack_1 X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN23 cout_n cout_sel_n cout_stack_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN24 cout_stack_0 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP21 cout_pull_up x12 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP22 cout_pull_up X3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP23 cout_n cout_sel_n cout_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MP24 cout_n X1 cout_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MN25 COUT cout_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP25 COUT cout_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* CARRY = x1234 ? CIN : X4
MN26 carry_sel_n x1234 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP26 carry_sel_n x1234 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN27 carry_n x1234 carry_stack_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN28 carry_stack_1 CIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN29 carry_n carry_sel_n carry_stack_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN30 carry_stack_0 X4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP27 carry_pull_up x1234 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP28 carry_pull_up CIN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP29 carry_n carry_sel_n carry_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MP30 carry_n X4 carry_pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MN31 CARRY carry_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP31 CARRY carry_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
