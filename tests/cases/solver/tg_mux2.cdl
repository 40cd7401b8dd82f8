* tg_mux2: X = S ? A1 : A0, the transmission-gate multiplexer whose data pins pass the gates,
* sedge_mux2_1 as it was drawn before its data pins drove only inverter gates
* The gates are drawn cross-coupled: the PMOS of the A0 gate and the NMOS of the A1 gate share
* the S line, and the other two share s_n. X is driven by two inverters from the mux node.
.SUBCKT tg_mux2 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 s_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 s_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 mux s_n A0 VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 mux S A0 VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 mux S A1 VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 mux s_n A1 VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 mux_n mux VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP3 mux_n mux VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 X mux_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 X mux_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
