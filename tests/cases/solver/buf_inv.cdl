* a buffer and an output inverter on two clusters, Y = !A; n1 stays inside the buffer
.SUBCKT buf_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
