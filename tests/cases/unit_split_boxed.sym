# The split column of unit_split_jog with gates on both sides, so no column is free for a jog
name = "unit_split_boxed"

[[pin]]
name = "A"
direction = "input"
column = 1

[[pin]]
name = "B"
direction = "input"
column = 2

[[pin]]
name = "C"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 0.5

[[pin]]
name = "D"
direction = "input"
column = 3

[[device]]
name = "MNL"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "C"
s = "VGND"

[[device]]
name = "MPL"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "C"
s = "VPWR"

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
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "VPWR"

[[device]]
name = "MNR"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "VGND"
g = "D"
s = "Y"

[[device]]
name = "MPR"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "VPWR"
g = "D"
s = "Y"

[columns]
p = ["MPL", "MP", "MPR"]
n = ["MNL", "MN", "MNR"]
