# Inverter with a pfet as wide as the P row allows on t333 (1.15 um), its gate contacted beside it
name = "p_at_limit_t333"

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
w = 1.15
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
