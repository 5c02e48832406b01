# Inverting two-input mux of tri-state inverters on t272, whose split select columns have no free column beside them
name = "split_no_room"
nets = ["sb", "x0", "y0", "x1", "y1"]

[[pin]]
name = "A0"
direction = "input"
column = 0

[[pin]]
name = "A1"
direction = "input"
column = 3

[[pin]]
name = "S"
direction = "input"
column = 4

[[pin]]
name = "Z"
direction = "output"
column = 1.5
track = 1

# A0 drives Z while S is low
[[device]]
name = "MN_A0"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "x0"
g = "A0"
s = "VGND"

[[device]]
name = "MN_E0"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Z"
g = "sb"
s = "x0"

[[device]]
name = "MP_A0"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "y0"
g = "A0"
s = "VPWR"

[[device]]
name = "MP_E0"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "Z"
g = "S"
s = "y0"

# A1 drives Z while S is high
[[device]]
name = "MN_A1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "x1"
g = "A1"
s = "VGND"

[[device]]
name = "MN_E1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Z"
g = "S"
s = "x1"

[[device]]
name = "MP_A1"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "y1"
g = "A1"
s = "VPWR"

[[device]]
name = "MP_E1"
type = "pfet"
w = 0.52
l = 0.15
fingers = 1
d = "Z"
g = "sb"
s = "y1"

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
w = 0.52
l = 0.15
fingers = 1
d = "sb"
g = "S"
s = "VPWR"

# Columns 1 and 2 are split and stand between occupied columns, and with the 0.52 um pfets their
# contacts do not stack, so placement must fail on column 1.
[columns]
p = ["MP_A0", "MP_E0", "MP_E1", "MP_A1", "MP_S"]
n = ["MN_A0", "MN_E0", "MN_E1", "MN_A1", "MN_S"]
