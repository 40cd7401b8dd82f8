* textbook and: X = A & B & C & D, a four-input NAND and an output inverter, with the
* library's sizes (0.64 um and 0.84 um, output 0.74 um and 1.12 um in two fingers each)
.SUBCKT and4 X A B C D VDD VSS
*.PININFO A:I B:I C:I D:I X:O VDD:B VSS:B
MN0 y_n A s1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 s1 B s2 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 s2 C s3 VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 s3 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 y_n A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1 y_n B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 y_n C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP3 y_n D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 X y_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 X y_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 X y_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 X y_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
