# An inverter with an order for a template that does not exist (a misspelt t272)
name = "unit_order_template"

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 1

[[device]]
name = "MN"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Y"
g = "A"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]

[columns.t727]
p = ["-", "MP"]
n = ["-", "MN"]
