* two-input NAND, Y = !(A & B); mid is a shared strip between the series NMOS and nothing else
.SUBCKT nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
