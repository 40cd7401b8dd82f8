* fight: two inverters, of A and of B, drive one output
.SUBCKT fight Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
