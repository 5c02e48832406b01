# OAI21, Y = !((A1 | A2) & B1). The li.5 enclosure of Y's P licon at column 1.5 ends 0.06 across and 0.09 above
# the Y wire on t272 (0.07 and 0.12 on t333), a same-net notch that the drawing must bridge.
name = "notch_oai21"
nets = ["n1", "p1"]

[[pin]]
name = "A1"
direction = "input"
column = 0

[[pin]]
name = "A2"
direction = "input"
column = 1

[[pin]]
name = "B1"
direction = "input"
column = 2

[[pin]]
name = "Y"
direction = "output"
column = 3

[[device]]
name = "MN_A1"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "n1"
g = "A1"
s = "VGND"

[[device]]
name = "MN_A2"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "n1"
g = "A2"
s = "VGND"

[[device]]
name = "MN_B1"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "Y"
g = "B1"
s = "n1"

[[device]]
name = "MP_A1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "p1"
g = "A1"
s = "VPWR"

[[device]]
name = "MP_A2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A2"
s = "p1"

[[device]]
name = "MP_B1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "B1"
s = "VPWR"

# Y is contacted in the P row at diffusion column 1.5 and leaves on the track below through gate column 2.
# Without the gap fill the li.5 enclosure of that licon ended 0.06 um across and 0.09 um above the Y wire
# on t272 (0.07 and 0.12 um on t333), and the kit's decks report li.3 across the corner.
[columns]
p = ["MP_A1", "MP_A2", "MP_B1", "-", "-"]
n = ["MN_A1", "MN_A2", "MN_B1", "-", "-"]
