kit = "ihp-sg13g2"
objective = "energy"

[ports]
X = "output"
A0 = "input"
A1 = "input"
S = "input"
VDD = "power"
VSS = "ground"

[functions]
X = "S ? A1 : A0"

[liberty]
max_capacitance = 0.3

[metal2]
# A0 and A1 alternate around the transmission-gate pair and must cross, which Metal1 and poly
# cannot do. The strap nets are those of the routed 10-site solution of the library cell drawn
# from this schematic: A1 crosses on one, and the mux node and its complement each join their
# NMOS and PMOS strips on one.
tracks = [1, 2, 3, 4, 5, 6, 7, 8]
nets = ["A1", "mux", "mux_n"]
