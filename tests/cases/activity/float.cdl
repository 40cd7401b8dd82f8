* float: Y follows A through an NMOS that B opens, and floats while B is low
.SUBCKT float Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y B A VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
