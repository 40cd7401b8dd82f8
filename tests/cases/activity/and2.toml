kit = "ihp-sg13g2"
objective = "area"

[ports]
X = "output"
A = "input"
B = "input"
VDD = "power"
VSS = "ground"

[functions]
X = "A & B"
