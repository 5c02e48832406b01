# Transmission-gate D flop, rising edge, active-low asynchronous reset
name = "fresh_dfrtp"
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
name = "RESET_B"
direction = "input"
column = 24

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

# master loop, m2 from a NAND with RESET_B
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

[[device]]
name = "MN_I1R"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "RESET_B"
s = "mx"

[[device]]
name = "MN_I1A"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "mx"
g = "m1"
s = "VGND"

[[device]]
name = "MP_I1R"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "RESET_B"
s = "VPWR"

[[device]]
name = "MP_I1A"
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

# slave loop, s3 from a NAND with RESET_B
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
name = "MN_F2R"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "s3"
g = "RESET_B"
s = "sx"

[[device]]
name = "MN_F2A"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "sx"
g = "s2"
s = "VGND"

[[device]]
name = "MP_F2R"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s3"
g = "RESET_B"
s = "VPWR"

[[device]]
name = "MP_F2A"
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

# A low RESET_B holds m2 and s3 high, so s1 is high through either slave gate and Q is low. That is why the
# master's NAND is its forward stage (I1) and the slave's its feedback stage (F2).
# The order is tgdff_1's for the 2.72 um row, with each NAND stack at the outer end of its loop strip.
[columns]
p = ["MP_I2", "MP_F2A", "MP_F2R", "-", "-", "MP_QN", "MP_Q", "-", "-", "MP_T4", "MP_T3", "-", "-", "MP_C2", "MP_C1", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F1", "MP_I1A", "MP_I1R"]
n = ["MN_I2", "MN_F2A", "MN_F2R", "-", "-", "MN_QN", "MN_Q", "-", "-", "MN_T3", "MN_T4", "-", "-", "MN_C2", "MN_C1", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F1", "MN_I1A", "MN_I1R"]
