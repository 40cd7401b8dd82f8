* sedge_mux2_1 stand-in, worked out from the row geometry until the extracted netlist of its layout replaces it
* Columns are at the 0.51 um pitch, unspread, with the transmission gates cross-coupled. A strip shared by two
* gates is 0.38 um wide and split in half between its two devices, as Magic splits it. An end strip reaches
* 0.34 um from its gate (Cnt.f, Cnt.a and Cnt.c). Perimeters include the gate edges.
.subckt sedge_mux2_1 X A0 A1 S VDD VSS
X0 s_n S VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X1 s_n S VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X2 mux s_n A0 VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X3 mux S A0 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X4 mux S A1 VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X5 mux s_n A1 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X6 mux_n mux VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.1368p ps=1.12u w=0.55u l=0.13u pre_layout=0
X7 mux_n mux VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X8 X mux_n VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1368p ps=1.12u w=0.74u l=0.13u pre_layout=0
X9 X mux_n VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A0 VSS 1.21e-16
Cw1 A0 VDD 6.4e-17
Cw2 A0 mux 4.2e-17
Cw3 A1 VSS 1.18e-16
Cw4 S VSS 1.35e-16
Cw5 mux VSS 1.52e-16
Cw6 mux VDD 9.1e-17
Cw7 VDD s_n 8.3e-17
Cw8 VSS mux_n 7.4e-17
Cw9 VSS X 1.09e-16
.ends sedge_mux2_1
