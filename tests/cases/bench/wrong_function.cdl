* wrong_function: an inverter whose source states Y = A, which the build refuses (a test case of the build benchmark)
.SUBCKT wrong_function Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
