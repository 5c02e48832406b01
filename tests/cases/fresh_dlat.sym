# Transmission-gate D latch, transparent while GATE is high, with Q and QN
name = "fresh_dlat"
nets = ["gb", "g", "m1", "m2", "m3"]

[[pin]]
name = "GATE"
direction = "input"
column = 5

[[pin]]
name = "D"
direction = "input"
column = 7

[[pin]]
name = "Q"
direction = "output"
column = 2

[[pin]]
name = "QN"
direction = "output"
column = -1

# local enable pair
[[device]]
name = "MN_C1"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VGND"

[[device]]
name = "MP_C1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VPWR"

[[device]]
name = "MN_C2"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "g"
g = "gb"
s = "VGND"

[[device]]
name = "MP_C2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "g"
g = "gb"
s = "VPWR"

# T1 passes D while GATE is high, T2 closes the loop while GATE is low
[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "g"
s = "D"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "gb"
s = "D"

[[device]]
name = "MN_T2"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "gb"
s = "m3"

[[device]]
name = "MP_T2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "g"
s = "m3"

# storage loop
[[device]]
name = "MN_I"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VGND"

[[device]]
name = "MP_I"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VPWR"

[[device]]
name = "MN_F"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VGND"

[[device]]
name = "MP_F"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VPWR"

# output buffers
[[device]]
name = "MN_Q"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Q"
g = "m2"
s = "VGND"

[[device]]
name = "MP_Q"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Q"
g = "m2"
s = "VPWR"

[[device]]
name = "MN_QN"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "QN"
g = "m1"
s = "VGND"

[[device]]
name = "MP_QN"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "QN"
g = "m1"
s = "VPWR"

# Outputs, enable pair, latch gates, storage loop, as in the master half of tgdff_1.
[columns]
p = ["MP_QN", "MP_Q", "-", "-", "MP_C2", "MP_C1", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F", "MP_I"]
n = ["MN_QN", "MN_Q", "-", "-", "MN_C2", "MN_C1", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F", "MN_I"]
