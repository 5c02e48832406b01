# Inverter whose output pin is a Verilog reserved word
name = "pin_keyword"

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "output"
direction = "output"
column = 1

[[device]]
name = "MN"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "output"
g = "A"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "output"
g = "A"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
