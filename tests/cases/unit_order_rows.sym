# A t272 order with no N row
name = "unit_order_rows"

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 0.5

[[device]]
name = "MN"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[columns]
p = ["MP", "-", "-", "-"]
n = ["MN", "-", "-", "-"]

[columns.t272]
p = ["-", "MP", "-", "-"]
