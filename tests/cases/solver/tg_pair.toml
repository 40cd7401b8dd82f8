kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A0 = "input"
A1 = "input"
S = "input"
SN = "input"
VDD = "power"
VSS = "ground"

[functions]
# holds where SN is the complement of S, the only way the pair is driven
Y = "S ? A1 : A0"

[metal2]
# A0 and A1 alternate around the pair, and the Metal1-and-poly model of the pair is proved
# infeasible, so A0 may cross on a strap
tracks = [1, 2, 3, 4, 5, 6, 7, 8]
nets = ["A0"]
