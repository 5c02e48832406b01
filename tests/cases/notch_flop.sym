# tgdff_1 in its default order with D from track 4 and QN from track 2. On t333 the li.5 enclosure of a diffusion
# licon ends 0.07 across and 0.12 below a wire of its own net.
name = "notch_flop"
clock = "CLK"
nets = ["ckb", "ck", "m1", "m2", "m3", "s1", "s2", "s3"]

[[pin]]
name = "CLK"
direction = "input"
column = 11

[[pin]]
name = "D"
track = 4
direction = "input"
column = 13

[[pin]]
name = "Q"
direction = "output"
column = 2

[[pin]]
name = "QN"
track = 2
direction = "output"
column = 3

# local clock pair: CLK sees one small inverter
[[device]]
name = "MN_C1"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "ckb"
g = "CLK"
s = "VGND"

[[device]]
name = "MP_C1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "ckb"
g = "CLK"
s = "VPWR"

[[device]]
name = "MN_C2"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "ck"
g = "ckb"
s = "VGND"

[[device]]
name = "MP_C2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "ck"
g = "ckb"
s = "VPWR"

# master: T1 passes D while CLK is low, T2 closes the loop while CLK is high
[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ckb"
s = "D"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ck"
s = "D"

[[device]]
name = "MN_T2"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ck"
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

[[device]]
name = "MN_I1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VGND"

[[device]]
name = "MP_I1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "m1"
s = "VPWR"

[[device]]
name = "MN_F1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VGND"

[[device]]
name = "MP_F1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VPWR"

# slave: T3 passes the master while CLK is high, T4 closes the loop while CLK is low
[[device]]
name = "MN_T3"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1"
g = "ck"
s = "m2"

[[device]]
name = "MP_T3"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1"
g = "ckb"
s = "m2"

[[device]]
name = "MN_T4"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1"
g = "ckb"
s = "s3"

[[device]]
name = "MP_T4"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1"
g = "ck"
s = "s3"

[[device]]
name = "MN_I2"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2"
g = "s1"
s = "VGND"

[[device]]
name = "MP_I2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2"
g = "s1"
s = "VPWR"

[[device]]
name = "MN_F2"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s3"
g = "s2"
s = "VGND"

[[device]]
name = "MP_F2"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s3"
g = "s2"
s = "VPWR"

# output buffers keep the load off the slave loop
[[device]]
name = "MN_Q"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "Q"
g = "s1"
s = "VGND"

[[device]]
name = "MP_Q"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "Q"
g = "s1"
s = "VPWR"

[[device]]
name = "MN_QN"
type = "nfet"
w = 0.52
l = 0.15
fingers = 1
d = "QN"
g = "s2"
s = "VGND"

[[device]]
name = "MP_QN"
type = "pfet"
w = 0.79
l = 0.15
fingers = 1
d = "QN"
g = "s2"
s = "VPWR"

# Outputs, slave, clock pair, master gates, master loop. The slave's transmission gates are split, so its
# four columns share one strip with the slave loop.
[columns]
p = ["MP_Q", "MP_QN", "-", "-", "MP_I2", "MP_F2", "MP_T4", "MP_T3", "-", "-", "MP_C2", "MP_C1", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F1", "MP_I1"]
n = ["MN_Q", "MN_QN", "-", "-", "MN_I2", "MN_F2", "MN_T4", "MN_T3", "-", "-", "MN_C2", "MN_C1", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F1", "MN_I1"]
