* nand5: Y = !(A & B & C & D & E)
.SUBCKT nand5 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 s1 B s2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 s2 C s3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 s3 D s4 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 s4 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y E VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
