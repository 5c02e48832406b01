# Tri-state inverter on t272 whose split enable column takes the break beside it as a jog column
name = "split_jog_t272"
nets = ["x", "y", "teb"]

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "TE"
direction = "input"
column = 4

[[pin]]
name = "Z"
direction = "output"
column = 1.5
track = 5

# tri-state stage: the enable column is split, TE on the N half and teb on the P half
[[device]]
name = "MN_A"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "x"
g = "A"
s = "VGND"

[[device]]
name = "MN_E"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Z"
g = "TE"
s = "x"

[[device]]
name = "MP_A"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "y"
g = "A"
s = "VPWR"

[[device]]
name = "MP_E"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "Z"
g = "teb"
s = "y"

# enable inverter
[[device]]
name = "MN_T"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "teb"
g = "TE"
s = "VGND"

[[device]]
name = "MP_T"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "teb"
g = "TE"
s = "VPWR"

# With the 0.52 um pfet the two contacts no longer stack, so one of them moves into column 2.
# Z comes up to the P row to keep that column free.
[columns]
p = ["MP_A", "MP_E", "-", "-", "MP_T"]
n = ["MN_A", "MN_E", "-", "-", "MN_T"]
