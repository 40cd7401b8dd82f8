kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A = "input"
B = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "A & B"
