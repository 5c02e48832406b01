# Split gate cut off by pin stubs: A on its own column leaves B no contact, and Y low beside it covers A's N contacts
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
