* sedge_tap_1: well and substrate ties, which are wires in LVS
.SUBCKT sedge_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
