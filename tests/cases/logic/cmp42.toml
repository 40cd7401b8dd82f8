kit = "ihp-sg13g2"
objective = "area"

[ports]
SUM = "output"
COUT = "output"
CARRY = "output"
X1 = "input"
X2 = "input"
X3 = "input"
X4 = "input"
CIN = "input"
VDD = "power"
VSS = "ground"

[functions]
SUM = "X1 ^ X2 ^ X3 ^ X4 ^ CIN"
COUT = "X1 & X2 | X1 & X3 | X2 & X3"
CARRY = "(X1 ^ X2 ^ X3) & (X4 | CIN) | X4 & CIN"
