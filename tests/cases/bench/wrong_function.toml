kit = "ihp-sg13g2"
objective = "energy"

[ports]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "A"

[liberty]
max_capacitance = 0.3
