* sedge_inv_1 in the form that signoff extract writes, cut down to two wiring capacitors
.subckt sedge_inv_1 Y A VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VSS 1.4324e-16
Cw1 VSS Y 1.1842e-16
.ends sedge_inv_1
