kit = "ihp-sg13g2"
objective = "area"

[ports]
Q = "output"
QN = "output"
VDD = "power"
VSS = "ground"

[functions]
Q = "1"
QN = "0"
