# Two-input NOR. On t272 the B poly contact joins the B wire on track 4 with a riser, and the right half of its
# 0.33 um pad stands 0.165 um below the wire, a same-net slot under the li1 spacing that the drawing must fill.
name = "slot_nor2"
nets = ["mid"]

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
track = 2

[[device]]
name = "MP_A"
type = "pfet"
w = 0.82
l = 0.15
fingers = 1
d = "mid"
g = "A"
s = "VPWR"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.82
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "mid"

[[device]]
name = "MN_A"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VGND"

[[device]]
name = "MN_B"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "B"
s = "VGND"

# On t272 the B poly contact is joined to the B wire on track 4 by a 0.17 um riser. Without the gap fill the
# right half of the 0.33 um contact pad stood 0.165 um below the wire, a slot under the li.3 spacing.
[columns]
p = ["MP_A", "MP_B", "-", "-"]
n = ["MN_A", "MN_B", "-", "-"]
