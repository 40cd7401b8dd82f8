* four inverters of unequal widths in a chain, Y = A
.SUBCKT chain4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 n2 n1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 n3 n2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN3 Y n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
