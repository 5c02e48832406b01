# Scan D flop, a transmission-gate mux2 (SCE selects SCD) in front of tgdff_1's master-slave flop
name = "fresh_sdff"
clock = "CLK"
nets = ["sceb", "dm", "ckb", "ck", "m1", "m2", "m3", "s1", "s2", "s3"]

[[pin]]
name = "CLK"
direction = "input"
column = 13

[[pin]]
name = "D"
direction = "input"
column = 18

[[pin]]
name = "SCD"
direction = "input"
column = 21

[[pin]]
name = "SCE"
direction = "input"
column = 16

[[pin]]
name = "Q"
direction = "output"
column = 6

[[pin]]
name = "QN"
direction = "output"
column = 3

# scan select inverter
[[device]]
name = "MN_S"
type = "nfet"
w = 0.36
l = 0.15
fingers = 1
d = "sceb"
g = "SCE"
s = "VGND"

[[device]]
name = "MP_S"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "sceb"
g = "SCE"
s = "VPWR"

# M0 passes D while SCE is low, M1 passes SCD while SCE is high
[[device]]
name = "MN_M0"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "dm"
g = "sceb"
s = "D"

[[device]]
name = "MP_M0"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "dm"
g = "SCE"
s = "D"

[[device]]
name = "MN_M1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "dm"
g = "SCE"
s = "SCD"

[[device]]
name = "MP_M1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "dm"
g = "sceb"
s = "SCD"

# local clock pair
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

# master
[[device]]
name = "MN_T1"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ckb"
s = "dm"

[[device]]
name = "MP_T1"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "ck"
s = "dm"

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

# slave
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

# output buffers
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

# tgdff_1's order for the 2.72 um row, with the select inverter and the mux pair between the clock pair
# and the master. The mux output dm meets T1 across one break.
[columns]
p = ["MP_I2", "MP_F2", "-", "-", "MP_QN", "MP_Q", "-", "-", "MP_T4", "MP_T3", "-", "-", "MP_C2", "MP_C1", "-", "-", "MP_S", "-", "-", "MP_M0", "MP_M1", "-", "-", "MP_T1", "MP_T2", "-", "-", "MP_F1", "MP_I1"]
n = ["MN_I2", "MN_F2", "-", "-", "MN_QN", "MN_Q", "-", "-", "MN_T3", "MN_T4", "-", "-", "MN_C2", "MN_C1", "-", "-", "MN_S", "-", "-", "MN_M1", "MN_M0", "-", "-", "MN_T2", "MN_T1", "-", "-", "MN_F1", "MN_I1"]
