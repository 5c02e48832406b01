# Chain of three inverters. On t333 its routing leaves a straight li1 gap of n2 that plain closing fills with a
# piece under the width, so the drawing must bridge it with a bar.
name = "narrow_invchain"
nets = ["n1", "n2"]

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 4

[[device]]
name = "MN_I0"
type = "nfet"
w = 0.47
l = 0.15
fingers = 1
d = "n1"
g = "A"
s = "VGND"

[[device]]
name = "MP_I0"
type = "pfet"
w = 0.5
l = 0.15
fingers = 1
d = "n1"
g = "A"
s = "VPWR"

[[device]]
name = "MN_I1"
type = "nfet"
w = 0.47
l = 0.15
fingers = 1
d = "n2"
g = "n1"
s = "VGND"

[[device]]
name = "MP_I1"
type = "pfet"
w = 0.5
l = 0.15
fingers = 1
d = "n2"
g = "n1"
s = "VPWR"

[[device]]
name = "MN_I2"
type = "nfet"
w = 0.47
l = 0.15
fingers = 2
d = "Y"
g = "n2"
s = "VGND"

[[device]]
name = "MP_I2"
type = "pfet"
w = 0.5
l = 0.15
fingers = 2
d = "Y"
g = "n2"
s = "VPWR"

[columns]
p = ["MP_I0", "MP_I2", "MP_I2", "MP_I1", "-", "-"]
n = ["MN_I0", "MN_I2", "MN_I2", "MN_I1", "-", "-"]
