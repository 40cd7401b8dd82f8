* nand2: Y = !(A & B), stack node held while A and B are both low
.SUBCKT nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
