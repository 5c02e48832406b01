# Tri-state inverter on t333, its split enable column contacted at two heights
name = "split_t333"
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
column = 2

# tri-state stage: the enable column is split, TE on the N half and teb on the P half
[[device]]
name = "MN_A"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "x"
g = "A"
s = "VGND"

[[device]]
name = "MN_E"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Z"
g = "TE"
s = "x"

[[device]]
name = "MP_A"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "y"
g = "A"
s = "VPWR"

[[device]]
name = "MP_E"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Z"
g = "teb"
s = "y"

# enable inverter
[[device]]
name = "MN_T"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "teb"
g = "TE"
s = "VGND"

[[device]]
name = "MP_T"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "teb"
g = "TE"
s = "VPWR"

[columns]
p = ["MP_A", "MP_E", "-", "-", "MP_T"]
n = ["MN_A", "MN_E", "-", "-", "MN_T"]
