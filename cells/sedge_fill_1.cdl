* sedge_fill_1: rails, well and implant only
.SUBCKT sedge_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
