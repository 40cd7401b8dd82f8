* an inverter of A in two fingers and an inverter of B, Y = !A and Z = !B; the tests keep the two
* fingers of A an empty column apart, so that A crosses both inner boundaries of its cluster
.SUBCKT straddle Y Z A B VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Z B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 Z B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
