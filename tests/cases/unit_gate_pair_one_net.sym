# unit_gate_pair with both gates on A: the same geometry with no alternating heights
name = "unit_gate_pair_one_net"
nets = ["n1"]

[[pin]]
name = "A"
direction = "input"
column = 1

[[pin]]
name = "Y"
direction = "output"
column = 0

[[device]]
name = "MNA"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "n1"
g = "A"
s = "VGND"

[[device]]
name = "MNB"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "n1"

[[device]]
name = "MPA"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[[device]]
name = "MPB"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[columns]
p = ["-", "MPA", "MPB", "-"]
n = ["-", "MNA", "MNB", "-"]
