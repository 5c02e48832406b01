# Inverter whose input pin is ngspice's ground name
name = "pin_gnd"

[[pin]]
name = "GND"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 1

[[device]]
name = "MN"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "Y"
g = "GND"
s = "VGND"

[[device]]
name = "MP"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "Y"
g = "GND"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
