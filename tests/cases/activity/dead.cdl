* dead: an inverter, and a net behind an NMOS whose gate is tied to VSS, which nothing ever drives
.SUBCKT dead Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 dead VSS Y VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
