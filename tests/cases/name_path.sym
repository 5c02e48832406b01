# Inverter whose cell name is a path out of the output folder
name = "../../escape"

[[pin]]
name = "A"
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
g = "A"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
