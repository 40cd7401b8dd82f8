* a transmission-gate multiplexer on two clusters, Y = S ? A1 : A0: the cross-coupled pair, and the
* inverter of its select, whose input S and output s_n both leave it for the pair
.SUBCKT tg_mux_clustered Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 s_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 s_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Y s_n A0 VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 Y S A0 VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 Y S A1 VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 Y s_n A1 VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
