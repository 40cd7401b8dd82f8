* sedge_tie_1: HI = 1, LO = 0
* MP0 and MN1 drive the outputs; the diode-connected MN0 and MP1 hold LO low and HI high
* from power-up, so each output has exactly one settled value.
.SUBCKT sedge_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MP0 HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 LO LO VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 HI HI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
