# Two-input NAND whose gates of different nets stand side by side. t272 takes the columns in the other order.
name = "unit_gate_pair"
nets = ["n1"]

[[pin]]
name = "A"
direction = "input"
column = 1

[[pin]]
name = "B"
direction = "input"
column = 2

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
g = "B"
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
g = "B"
s = "VPWR"

[columns]
p = ["-", "MPA", "MPB", "-"]
n = ["-", "MNA", "MNB", "-"]

[columns.t272]
p = ["-", "MPB", "MPA", "-"]
n = ["-", "MNB", "MNA", "-"]
pins = { A = 2, B = 1 }
