# Latch-based integrated clock gate, GCLK follows CLK while the GATE latched at the rising edge is high
name = "fresh_icg"
clock = "CLK"
nets = ["ckb", "m1", "m2", "m3", "n1", "nb"]

[[pin]]
name = "CLK"
direction = "input"
column = 0

[[pin]]
name = "GATE"
direction = "input"
column = 2

[[pin]]
name = "GCLK"
direction = "output"
column = 14

# clock inverter
[[device]]
name = "MN_C"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "ckb"
g = "CLK"
s = "VGND"

[[device]]
name = "MP_C"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "ckb"
g = "CLK"
s = "VPWR"

# T1 passes GATE while CLK is low, T2 closes the loop while CLK is high
[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ckb"
s = "GATE"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "CLK"
s = "GATE"

[[device]]
name = "MN_T2"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "CLK"
s = "m3"

[[device]]
name = "MP_T2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ckb"
s = "m3"

# storage loop
[[device]]
name = "MN_I"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VGND"

[[device]]
name = "MP_I"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VPWR"

[[device]]
name = "MN_F"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VGND"

[[device]]
name = "MP_F"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VPWR"

# NAND of the latch and CLK
[[device]]
name = "MN_NB"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "nb"
g = "CLK"
s = "n1"

[[device]]
name = "MN_NA"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "n1"
g = "m3"
s = "VGND"

[[device]]
name = "MP_NB"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "nb"
g = "CLK"
s = "VPWR"

[[device]]
name = "MP_NA"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "nb"
g = "m3"
s = "VPWR"

# output driver
[[device]]
name = "MN_G"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "GCLK"
g = "nb"
s = "VGND"

[[device]]
name = "MP_G"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "GCLK"
g = "nb"
s = "VPWR"

# Clock inverter, latch gates, storage loop, NAND and driver. Each transmission-gate column pairs one gate's
# pfet with the other gate's nfet, so no column is split and one order serves both rows.
[columns]
p = ["MP_C", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F", "MP_I", "-", "-", "MP_NB", "MP_NA", "MP_G"]
n = ["MN_C", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F", "MN_I", "-", "-", "MN_NB", "MN_NA", "MN_G"]
