# Transmission-gate D latch, transparent while GATE is high, with its own enable inverter
name = "tg_latch"
nets = ["gb", "m1", "m2", "m3"]

[[pin]]
name = "D"
direction = "input"
column = -1

[[pin]]
name = "GATE"
direction = "input"
column = 3

[[pin]]
name = "Q"
direction = "output"
column = 5

# enable inverter
[[device]]
name = "MN_G"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VGND"

[[device]]
name = "MP_G"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VPWR"

# T1 passes D while GATE is high, T2 closes the loop while GATE is low
[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "GATE"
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
g = "GATE"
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

# output inverter keeps the load off the loop
[[device]]
name = "MN_Q"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Q"
g = "m2"
s = "VGND"

[[device]]
name = "MP_Q"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Q"
g = "m2"
s = "VPWR"

# D enters at the left edge. Both transmission gates are split and share m1, so they stand side by side,
# and the feedback and enable inverters share their ground. One width serves the whole cell because the
# output inverter shares its strip with the storage inverter. This order does not route on t272 yet (a
# known miss of the layout cases).
[columns]
p = ["MP_T1", "MP_T2", "MP_F", "MP_G", "-", "-", "MP_Q", "MP_I"]
n = ["MN_T1", "MN_T2", "MN_F", "MN_G", "-", "-", "MN_Q", "MN_I"]
