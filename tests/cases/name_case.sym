# Inverter whose input pin differs from its output pin by case only
name = "name_case"

[[pin]]
name = "Y"
direction = "input"
column = 0

[[pin]]
name = "y"
direction = "output"
column = 1

[[device]]
name = "MN"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "y"
g = "Y"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "y"
g = "Y"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
