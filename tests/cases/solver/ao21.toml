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

[metal2]
# straps allowed on every net, so that a build which takes a strap where Metal1 routes shows
tracks = [1, 2, 3, 4, 5, 6, 7, 8]
