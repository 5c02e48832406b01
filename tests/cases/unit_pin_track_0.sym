# Pin A from track 0, the VGND rail track
name = "unit_pin_track_0"

[[pin]]
name = "A"
direction = "input"
column = 0
track = 0

[[pin]]
name = "Y"
direction = "output"
column = 0.5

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
