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
Y = "A"
Z = "B"

[clusters]
a_buffer = ["MN0", "MP0", "MN1", "MP1"]
b_buffer = ["MN2", "MP2", "MN3", "MP3"]
