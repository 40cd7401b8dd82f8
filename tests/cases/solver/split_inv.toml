kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "!A"
