* textbook and-or on two clusters: X = A1 & A2 | B1, an and-or-invert stage and an output inverter, with the
* library's sizes (0.55 um and 0.84 um, output 0.74 um and 1.12 um)
.SUBCKT ao21_clustered X A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I X:O VDD:B VSS:B
MN0 x_n A1 stack VSS sg13_lv_nmos w=0.55u l=0.13u
MN1 stack A2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN2 x_n B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 pull A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1 pull A2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 x_n B1 pull VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 X x_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 X x_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
