kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A0 = "input"
A1 = "input"
S = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "S ? A1 : A0"
