kit = "ihp-sg13g2"
objective = "area"

[ports]
HI1 = "output"
LO1 = "output"
HI2 = "output"
LO2 = "output"
VDD = "power"
VSS = "ground"

[functions]
HI1 = "1"
LO1 = "0"
HI2 = "1"
LO2 = "0"
