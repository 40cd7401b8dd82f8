* sedge_mux2_1: X = S ? A1 : A0, full-swing transmission-gate multiplexer, drive of sg13g2_mux2_1
* A0 and A1 drive only the gates of their own inverters, so the select arcs do not depend on what
* holds the data pins. The inverted data pass the transmission gates onto mux_n, and the output
* inverter drives X from it. The PMOS of the A0 gate and the NMOS of the A1 gate are on S, the
* other two on s_n.
.SUBCKT sedge_mux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 s_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 s_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 a0_n A0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 a0_n A0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 a1_n A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 a1_n A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 mux_n s_n a0_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP3 mux_n S a0_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 mux_n S a1_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP4 mux_n s_n a1_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN5 X mux_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 X mux_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
