* two buffers of one shape, Y = A and Z = B, each with its middle net inside its own cluster
.SUBCKT two_buf Y Z A B VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 n2 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 n2 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 Z n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Z n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
