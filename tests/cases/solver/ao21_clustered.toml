kit = "ihp-sg13g2"
objective = "area"

[ports]
X = "output"
A1 = "input"
A2 = "input"
B1 = "input"
VDD = "power"
VSS = "ground"

[functions]
X = "A1 & A2 | B1"

# stack and pull stay inside the and-or-invert stage, and x_n leaves it for the output inverter
[clusters]
aoi = ["MN0", "MN1", "MN2", "MP0", "MP1", "MP2"]
output = ["MN3", "MP3"]
