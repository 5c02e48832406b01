# Inverter whose input pin starts with a digit
name = "pin_digit"

[[pin]]
name = "1A"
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
g = "1A"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "1A"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
