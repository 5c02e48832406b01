# Inverter whose output stub from track 1 stands on the diffusion column beside the input stub
name = "pin_beside_pin"

[[pin]]
name = "A"
direction = "input"
column = 0

[[pin]]
name = "Y"
direction = "output"
column = 0.5
track = 1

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
