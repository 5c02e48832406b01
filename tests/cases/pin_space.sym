# Inverter whose input pin name holds a space
name = "pin_space"

[[pin]]
name = "A B"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 1

[[device]]
name = "MN"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "Y"
g = "A B"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A B"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
