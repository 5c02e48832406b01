# Transmission-gate XOR with a two-finger output stage on the gate net m. On t333 its routing leaves a straight
# gap of m that plain closing fills with a piece under the width.
name = "narrow_xor2"
nets = ["ab", "bb", "m"]

[[pin]]
name = "A"
direction = "input"
column = 9

[[pin]]
name = "B"
direction = "input"
column = 4

[[pin]]
name = "Y"
direction = "output"
column = 5.5

[[device]]
name = "MN_A"
type = "nfet"
w = 0.45
l = 0.15
fingers = 1
d = "ab"
g = "A"
s = "VGND"

[[device]]
name = "MP_A"
type = "pfet"
w = 0.5
l = 0.15
fingers = 1
d = "ab"
g = "A"
s = "VPWR"

[[device]]
name = "MN_B"
type = "nfet"
w = 0.45
l = 0.15
fingers = 1
d = "bb"
g = "B"
s = "VGND"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.75
l = 0.15
fingers = 1
d = "bb"
g = "B"
s = "VPWR"

[[device]]
name = "MN_T0"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "bb"
s = "ab"

[[device]]
name = "MP_T0"
type = "pfet"
w = 0.825
l = 0.15
fingers = 1
d = "m"
g = "B"
s = "ab"

[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m"
g = "B"
s = "A"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.825
l = 0.15
fingers = 1
d = "m"
g = "bb"
s = "A"

[[device]]
name = "MN_Y"
type = "nfet"
w = 0.45
l = 0.15
fingers = 2
d = "Y"
g = "m"
s = "VGND"

[[device]]
name = "MP_Y"
type = "pfet"
w = 0.5
l = 0.15
fingers = 2
d = "Y"
g = "m"
s = "VPWR"

# The two output fingers share the gate net m on neighbouring gate columns. Before the drawing could send
# its refusals back to the router, the generator routed this cell on t333 and then stopped with "a li1
# piece of net m is narrower than 0.17 um". The cell routes on t272 either way.
[columns]
p = ["MP_B", "-", "-", "MP_T1", "MP_T0", "-", "-", "MP_Y", "MP_Y", "MP_A"]
n = ["MN_B", "-", "-", "MN_T0", "MN_T1", "-", "-", "MN_Y", "MN_Y", "MN_A"]
