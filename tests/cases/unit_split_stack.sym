# One split column, N and P gates of 0.42 on different nets, with free gate columns on both sides
name = "unit_split_stack"

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "B"
direction = "input"
column = 3

[[pin]]
name = "Y"
direction = "output"
column = 2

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
g = "B"
s = "VPWR"

[columns]
p = ["-", "MP", "-", "-"]
n = ["-", "MN", "-", "-"]
