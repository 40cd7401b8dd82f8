* latch: two cross-coupled inverters with nothing to set them, so either state holds
.SUBCKT latch Q QN VDD VSS
*.PININFO Q:O QN:O VDD:B VSS:B
MN0 Q QN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Q QN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 QN Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 QN Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
