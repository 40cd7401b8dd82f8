kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
VDD = "power"
VSS = "ground"

[functions]
Y = "0"
