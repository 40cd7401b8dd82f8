kit = "ihp-sg13g2"
objective = "energy"

[ports]
S = "output"
CO = "output"
A = "input"
B = "input"
CI = "input"
VDD = "power"
VSS = "ground"

[functions]
S = "A ^ B ^ CI"
CO = "A & B | CI & (A | B)"
