* mirror full adder: 24 devices of the complementary carry and sum stages, two output inverters
.SUBCKT fa_mirror S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, con = !(A & B | CI & (A | B))
MP0 p1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 con CI p1 VDD sg13_lv_pmos w=0.84u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP4 con B p2 VDD sg13_lv_pmos w=0.84u l=0.13u
MN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 con CI n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 con B n2 VSS sg13_lv_nmos w=0.42u l=0.13u
* sum stage, son = !(A & B & CI | con & (A | B | CI))
MP5 p3 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP6 p3 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP7 p3 CI VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP8 son con p3 VDD sg13_lv_pmos w=0.84u l=0.13u
MP9 p4 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP10 p5 B p4 VDD sg13_lv_pmos w=0.84u l=0.13u
MP11 son CI p5 VDD sg13_lv_pmos w=0.84u l=0.13u
MN5 n3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN6 n3 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 n3 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN8 son con n3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 n4 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 n5 B n4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 son CI n5 VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverters
MP12 CO con VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN12 CO con VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP13 S son VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN13 S son VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
