* ring3: three inverters in a ring, which has no settled state
.SUBCKT ring3 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 a Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 a Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 b a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 b a VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
