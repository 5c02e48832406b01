# Split inverter whose pin stubs cut net A off from every poly contact, for the router's no-path error
name = "no_path"

[[pin]]
name = "A"
direction = "input"
column = -1

[[pin]]
name = "B"
direction = "input"
column = 1

[[pin]]
name = "Y"
direction = "output"
column = 0.5
track = 1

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
g = "B"
s = "VPWR"

[columns]
p = ["MP"]
n = ["MN"]
