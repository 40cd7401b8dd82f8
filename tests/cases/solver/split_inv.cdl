* an inverter with two NMOS fingers, placed in the tests with the PMOS alone in the middle
* column, so that each NMOS finger shares no strip and the mirror trades the two fingers
.SUBCKT split_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
