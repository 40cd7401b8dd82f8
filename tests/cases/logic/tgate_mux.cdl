* tgate_mux: Y = S ? A1 : A0 through two transmission gates, so Y conducts to A1 or A0
.SUBCKT tgate_mux Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 s_n S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 s_n S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN1 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y s_n A1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y s_n A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y S A0 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
