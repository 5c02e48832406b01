# mux2 with its pins moved: on t333 the stubs of A1 (from track 1), S and Y wall in the diffusion of sb at
# column 0.5, though each leaves its contact free
name = "pin_walls_in"
nets = ["sb", "m", "mb"]

[[pin]]
name = "A0"
direction = "input"
column = 5.5
track = 3

[[pin]]
name = "A1"
direction = "input"
column = 2.5
track = 1

[[pin]]
name = "S"
direction = "input"
column = 1.0

[[pin]]
name = "Y"
direction = "output"
column = -0.5
track = 2

# select inverter
[[device]]
name = "MN_S"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "sb"
g = "S"
s = "VGND"

[[device]]
name = "MP_S"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "sb"
g = "S"
s = "VPWR"

# T0 passes A0 while S is low, T1 passes A1 while S is high
[[device]]
name = "MN_T0"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "sb"
s = "A0"

[[device]]
name = "MP_T0"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "S"
s = "A0"

[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "S"
s = "A1"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "sb"
s = "A1"

# output buffer, so Y is driven and not inverted
[[device]]
name = "MN_B"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "mb"
g = "m"
s = "VGND"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "mb"
g = "m"
s = "VPWR"

[[device]]
name = "MN_Y"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "mb"
s = "VGND"

[[device]]
name = "MP_Y"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "mb"
s = "VPWR"

# Select inverter, transmission gates, buffer. The gates' strip holds only A0, m and A1, so it stands
# between breaks, and both of its columns are split.
[columns]
p = ["MP_S", "-", "-", "MP_T1", "MP_T0", "-", "-", "MP_B", "MP_Y"]
n = ["MN_S", "-", "-", "MN_T1", "MN_T0", "-", "-", "MN_B", "MN_Y"]
