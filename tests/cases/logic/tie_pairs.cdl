* tie_pairs: two sedge_tie_1 pairs, four nets that only feedback settles
.SUBCKT tie_pairs HI1 LO1 HI2 LO2 VDD VSS
*.PININFO HI1:O LO1:O HI2:O LO2:O VDD:B VSS:B
MP0 HI1 LO1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 LO1 LO1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 HI1 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 LO1 HI1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 HI2 LO2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 LO2 LO2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 HI2 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN3 LO2 HI2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
