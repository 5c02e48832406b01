# Split gate whose N contact can only stand where the Y stub blocks it, so A has no path at all
name = "no_path"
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
column = 0.5
track = 1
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
w = 0.45
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "VPWR"
[columns]
p = ["MP", "-", "-"]
n = ["MN", "-", "-"]
