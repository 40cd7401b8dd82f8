* tg_pair: two transmission gates drawn cross-coupled, with both selects as inputs
.SUBCKT tg_pair Y A0 A1 S SN VDD VSS
*.PININFO A0:I A1:I S:I SN:I Y:O VDD:B VSS:B
MN1 Y SN A0 VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 Y S A0 VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 Y S A1 VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 Y SN A1 VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
