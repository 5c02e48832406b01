# Two-input AND with a two-finger output stage on the gate net yb. On t333 its routing leaves a straight gap of
# yb that plain closing fills with a piece under the width. Its only free columns are at its right end.
name = "narrow_and2"
nets = ["yb", "mid"]

[[pin]]
name = "A"
direction = "input"
column = 1

[[pin]]
name = "B"
direction = "input"
column = 0

[[pin]]
name = "X"
direction = "output"
column = 4.5

[[device]]
name = "MN_A"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "mid"
g = "A"
s = "VGND"

[[device]]
name = "MN_B"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "yb"
g = "B"
s = "mid"

[[device]]
name = "MP_A"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "yb"
g = "A"
s = "VPWR"

[[device]]
name = "MP_B"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "yb"
g = "B"
s = "VPWR"

[[device]]
name = "MN_X"
type = "nfet"
w = 0.53
l = 0.15
fingers = 2
d = "X"
g = "yb"
s = "VGND"

[[device]]
name = "MP_X"
type = "pfet"
w = 0.42
l = 0.15
fingers = 2
d = "X"
g = "yb"
s = "VPWR"

# The two output fingers share the gate net yb on neighbouring gate columns. Before the drawing could send
# its refusals back to the router, the generator routed this cell on t333 and then stopped with "a li1
# piece of net yb is narrower than 0.17 um". This order does not route on t272.
[columns]
p = ["MP_B", "MP_A", "MP_X", "MP_X", "-", "-"]
n = ["MN_B", "MN_A", "MN_X", "MN_X", "-", "-"]
