* sedge_buf_2: X = A, drive of sg13g2_buf_2 (two output fingers of 0.74 and 1.12 um)
.SUBCKT sedge_buf_2 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
