kit = "ihp-sg13g2"
objective = "area"

[ports]
Y = "output"
A0 = "input"
A1 = "input"
S = "input"
VDD = "power"
VSS = "ground"

[functions]
Y = "S ? A1 : A0"

# the pair holds both selects at one gate line each, so they reach it from the cell's level
[clusters]
pair = ["MN1", "MP1", "MN2", "MP2"]
select = ["MN0", "MP0"]

[metal2]
# A0 and A1 alternate around the pair, whose Metal1-and-poly models are proved infeasible; the
# pair may take straps on its data and output nets
tracks = [1, 2, 3, 4, 5, 6, 7, 8]
nets = ["A0", "A1", "Y"]
