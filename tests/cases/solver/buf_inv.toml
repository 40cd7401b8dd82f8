kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "!A"

[clusters]
buffer = ["MN0", "MP0", "MN1", "MP1"]
inverter = ["MN2", "MP2"]
