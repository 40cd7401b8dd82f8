* and2: X = A & B, a NAND with its stack node, then an inverter
.SUBCKT and2 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nand A stack VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 nand A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 nand B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 X nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 X nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
