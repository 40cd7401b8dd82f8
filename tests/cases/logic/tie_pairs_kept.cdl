* tie_pairs_kept: tie_pairs and a fifth output HI3, pulled up while LO1 is low and kept
* high by its own diode-connected PMOS, which puts it on a feedback loop as well
.SUBCKT tie_pairs_kept HI1 LO1 HI2 LO2 HI3 VDD VSS
*.PININFO HI1:O LO1:O HI2:O LO2:O HI3:O VDD:B VSS:B
MP0 HI1 LO1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 LO1 LO1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 HI1 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 LO1 HI1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 HI2 LO2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 LO2 LO2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 HI2 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN3 LO2 HI2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 HI3 LO1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 HI3 HI3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
