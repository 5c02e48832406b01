# D latch with a clock inverter pair and transmission-gate feedback, the two gates trading halves so that no
# column is split. On t333 the li.5 enclosure of D's licon ends 0.07 across and 0.12 above a D wire, a same-net
# notch that the drawing must bridge. On t272 it routes only when widened, by three sites.
name = "notch_latch"
nets = ["gb", "gp", "m1", "m3"]

[[pin]]
name = "D"
direction = "input"
column = 3

[[pin]]
name = "GATE"
direction = "input"
column = 9

[[pin]]
name = "Q_N"
direction = "output"
column = 8

[[device]]
name = "MN_G"
type = "nfet"
w = 0.45
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VGND"

[[device]]
name = "MP_G"
type = "pfet"
w = 0.75
l = 0.15
fingers = 1
d = "gb"
g = "GATE"
s = "VPWR"

[[device]]
name = "MN_H"
type = "nfet"
w = 0.39
l = 0.15
fingers = 1
d = "gp"
g = "gb"
s = "VGND"

[[device]]
name = "MP_H"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "gp"
g = "gb"
s = "VPWR"

[[device]]
name = "MN_TD"
type = "nfet"
w = 0.47
l = 0.15
fingers = 1
d = "m1"
g = "gp"
s = "D"

[[device]]
name = "MP_TD"
type = "pfet"
w = 0.55
l = 0.15
fingers = 1
d = "m1"
g = "gb"
s = "D"

[[device]]
name = "MN_I"
type = "nfet"
w = 0.39
l = 0.15
fingers = 1
d = "Q_N"
g = "m1"
s = "VGND"

[[device]]
name = "MP_I"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Q_N"
g = "m1"
s = "VPWR"

[[device]]
name = "MN_TF"
type = "nfet"
w = 0.47
l = 0.15
fingers = 1
d = "m1"
g = "gb"
s = "m3"

[[device]]
name = "MP_TF"
type = "pfet"
w = 0.55
l = 0.15
fingers = 1
d = "m1"
g = "gp"
s = "m3"

[[device]]
name = "MN_F"
type = "nfet"
w = 0.45
l = 0.15
fingers = 1
d = "m3"
g = "Q_N"
s = "VGND"

[[device]]
name = "MP_F"
type = "pfet"
w = 0.75
l = 0.15
fingers = 1
d = "m3"
g = "Q_N"
s = "VPWR"

# The two transmission gates trade halves, so neither gate column is split. D is contacted at the left end
# of the P row and leaves on the track below. Without the gap fill the li.5 enclosure of that licon ended
# 0.07 um across and 0.12 um above the D wire on t333. On t272 this order does not route at its written
# width, and the generator widens it by three sites.
[columns]
p = ["MP_TD", "MP_TF", "-", "-", "MP_I", "MP_H", "-", "-", "MP_F", "MP_G"]
n = ["MN_TF", "MN_TD", "-", "-", "MN_I", "MN_H", "-", "-", "MN_F", "MN_G"]
