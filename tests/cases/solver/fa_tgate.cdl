* transmission-gate full adder: P = A ^ B selects the sum, S = P ? !CI : CI, and the carry,
* CO = P ? CI : A. Each multiplexer selects the complement of its output, which an inverter
* drives.
.SUBCKT fa_tgate S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* input complements
MN0 a_n A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 a_n A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 b_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 b_n B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 ci_n CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 ci_n CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* propagate, p = A ? b_n : B, and its complement
MN3 p a_n B VSS sg13_lv_nmos w=0.55u l=0.13u
MP3 p A B VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 p A b_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP4 p a_n b_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN5 p_n p VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP5 p_n p VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* sum, s_n = p ? CI : ci_n
MN6 s_n p CI VSS sg13_lv_nmos w=0.55u l=0.13u
MP6 s_n p_n CI VDD sg13_lv_pmos w=0.84u l=0.13u
MN7 s_n p_n ci_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP7 s_n p ci_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN8 S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 S s_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* carry, co_n = p ? ci_n : a_n
MN9 co_n p ci_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP9 co_n p_n ci_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN10 co_n p_n a_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP10 co_n p a_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN11 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP11 CO co_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
