# Two-input NAND whose output stub stands on the gate column of B, where B's poly contacts land
name = "pin_on_gate"
nets = ["n1"]

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "B"
direction = "input"
column = 1.5

[[pin]]
name = "Y"
direction = "output"
column = 1

[[device]]
name = "MN_A"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "n1"
g = "A"
s = "VGND"

[[device]]
name = "MN_B"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "n1"

[[device]]
name = "MP_A"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "VPWR"

[columns]
p = ["MP_A", "MP_B"]
n = ["MN_A", "MN_B"]
