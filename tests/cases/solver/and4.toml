kit = "ihp-sg13g2"
objective = "area"

[ports]
X = "output"
A = "input"
B = "input"
C = "input"
D = "input"
VDD = "power"
VSS = "ground"

[functions]
X = "A & B & C & D"
