# Two-input NOR with a break between its two columns. On t272 the li.5 enclosure of a diffusion licon ends
# diagonally closer than 0.17 um to li1 of its own net.
name = "notch_nor2"
nets = ["mid"]

[[pin]]
name = "A"
direction = "input"
column = 3

[[pin]]
name = "B"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 1.5
track = 1

[[device]]
name = "MP_A"
type = "pfet"
w = 0.64
l = 0.15
fingers = 1
d = "mid"
g = "A"
s = "VPWR"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.7
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "mid"

[[device]]
name = "MN_A"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VGND"

[[device]]
name = "MN_B"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "VGND"

[columns]
p = ["MP_B", "-", "-", "MP_A"]
n = ["MN_B", "-", "-", "MN_A"]
