kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A = "input"
B = "input"
C = "input"
D = "input"
E = "input"
F = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "!(A & B & C & D & E & F)"
