kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
Z = "output"
A = "input"
B = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "!A"
Z = "!B"

[clusters]
fingers = ["MN0", "MP0", "MN2", "MP2"]
inverter = ["MN1", "MP1"]
