* sedge_fa_1: A + B + CI = S + 2 CO, transmission-gate multiplexers on the propagate signal
* P = A ^ B selects the sum, S = P ? !CI : CI, and the carry, CO = P ? CI : A. Each multiplexer
* selects the complement of its output, and S and CO are driven by inverters sized like the
* output stage of the kit's _1 cells. Each cross-coupled pair has the inverter of its select
* beside it, so the sum and the carry pair each have an inverter of p of their own.
.SUBCKT sedge_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* propagate, p = A ? b_n : B
MN0 a_n A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 a_n A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 p a_n B VSS sg13_lv_nmos w=0.55u l=0.13u
MP3 p A B VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 p A b_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP4 p a_n b_n VDD sg13_lv_pmos w=0.84u l=0.13u
* data complements
MN1 b_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 b_n B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 ci_n CI VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 ci_n CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* sum, s_n = p ? CI : ci_n
MN5 ps_n p VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP5 ps_n p VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN6 s_n p CI VSS sg13_lv_nmos w=0.55u l=0.13u
MP6 s_n ps_n CI VDD sg13_lv_pmos w=0.84u l=0.13u
MN7 s_n ps_n ci_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP7 s_n p ci_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN8 S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 S s_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* carry, co_n = p ? ci_n : a_n
MN12 pc_n p VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP12 pc_n p VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN9 co_n p ci_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP9 co_n pc_n ci_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN10 co_n pc_n a_n VSS sg13_lv_nmos w=0.55u l=0.13u
MP10 co_n p a_n VDD sg13_lv_pmos w=0.84u l=0.13u
MN11 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP11 CO co_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
