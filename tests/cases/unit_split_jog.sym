# A split column with N 0.42 and P 0.52, too close to stack on t272, and free gate columns to its right
name = "unit_split_jog"

[[pin]]
name = "A"
direction = "input"
column = 1

[[pin]]
name = "B"
direction = "input"
column = 3

[[pin]]
name = "C"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 4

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

[columns]
p = ["MPL", "MP", "-", "-", "-"]
n = ["MNL", "MN", "-", "-", "-"]

# t333 stacks the split column, so A's stub on it would leave B no contact
[columns.t333]
p = ["MPL", "MP", "-", "-", "-"]
n = ["MNL", "MN", "-", "-", "-"]
pins = { A = 2 }
