# Transmission-gate D flop, rising edge, active-low asynchronous set
name = "fresh_dfstp"
clock = "CLK"
nets = ["ckb", "ck", "m1", "m2", "m3", "mx", "s1", "s2", "s3", "sx"]

[[pin]]
name = "CLK"
direction = "input"
column = 14

[[pin]]
name = "D"
direction = "input"
column = 16

[[pin]]
name = "SET_B"
direction = "input"
column = -1

[[pin]]
name = "Q"
direction = "output"
column = 7

[[pin]]
name = "QN"
direction = "output"
column = 4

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

# master loop, m3 from a NAND with SET_B
[[device]]
name = "MN_F1S"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "SET_B"
s = "mx"

[[device]]
name = "MN_F1A"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "mx"
g = "m2"
s = "VGND"

[[device]]
name = "MP_F1S"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "SET_B"
s = "VPWR"

[[device]]
name = "MP_F1A"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m3"
g = "m2"
s = "VPWR"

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

# slave loop, s2 from a NAND with SET_B
[[device]]
name = "MN_I2S"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2"
g = "SET_B"
s = "sx"

[[device]]
name = "MN_I2A"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "sx"
g = "s1"
s = "VGND"

[[device]]
name = "MP_I2S"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2"
g = "SET_B"
s = "VPWR"

[[device]]
name = "MP_I2A"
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

# A low SET_B holds m3 and s2 high, so m1 is high, s1 is low through either slave gate and Q is high. That
# is why the master's NAND is its feedback stage (F1) and the slave's its forward stage (I2).
# The order is tgdff_1's for the 2.72 um row, with each NAND stack at the outer end of its loop strip.
[columns]
p = ["MP_I2S", "MP_I2A", "MP_F2", "-", "-", "MP_QN", "MP_Q", "-", "-", "MP_T4", "MP_T3", "-", "-", "MP_C2", "MP_C1", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F1S", "MP_F1A", "MP_I1"]
n = ["MN_I2S", "MN_I2A", "MN_F2", "-", "-", "MN_QN", "MN_Q", "-", "-", "MN_T3", "MN_T4", "-", "-", "MN_C2", "MN_C1", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F1S", "MN_F1A", "MN_I1"]
