* sedge_xor2_1: X = A ^ B, static CMOS, drive of sg13g2_xor2_1
* nor_ab = !(A | B); X is pulled low by nor_ab or by A & B, and pulled high when nor_ab is
* low and A or B is high. The nor_ab device of the pull-up sits at VDD, below the parallel
* A and B devices, so that both networks take the gate order B, A, nor_ab, B, A without a
* diffusion break.
.SUBCKT sedge_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nor_ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN1 nor_ab B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 stack_p A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MP1 nor_ab B stack_p VDD sg13_lv_pmos w=1.0u l=0.13u
MN2 X nor_ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X B stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 stack_n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 X A pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X B pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 pull_up nor_ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
