# Pin Y on the diffusion column 3.5, and pin A on a free gate column from track 1, the lowest it may take
name = "unit_pin_half"

[[pin]]
name = "A"
direction = "input"
column = 2
track = 1

[[pin]]
name = "Y"
direction = "output"
column = 3.5

[[device]]
name = "MN"
type = "nfet"
w = 0.42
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
p = ["MP", "-", "-", "-"]
n = ["MN", "-", "-", "-"]
