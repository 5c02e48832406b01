# Dual-rail GDI D flop, rising edge, CLK on the GDI gates with no clock inverter. Devices are named
# CELL_N and CELL_P after their GDI cell, whose prefix is its function in Table II of Design of a
# Low-Power High-Speed T-Flip-Flop Using the Gate-Diffusion Input Technique.
name = "gdi_dff"
clock = "CLK"
nets = ["db", "m2b", "m1", "m1b", "m2", "s2b", "s1", "s1b", "s2"]

[[pin]]
name = "CLK"
direction = "input"
column = 11

[[pin]]
name = "D"
direction = "input"
column = 17

[[pin]]
name = "Q"
direction = "output"
column = 2

[[pin]]
name = "QN"
direction = "output"
column = -1

# input inverter gives the master the complement of D
[[device]]
name = "NOT_DI_N"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "db"
g = "D"
s = "VGND"

[[device]]
name = "NOT_DI_P"
type = "pfet"
w = 0.825
l = 0.15
fingers = 1
d = "db"
g = "D"
s = "VPWR"

# master, open through its pfets while CLK is low; the hold nfets cross-couple the two rails
[[device]]
name = "MUX_M1_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "m1"
g = "CLK"
s = "m2b"

[[device]]
name = "MUX_M1_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m1"
g = "CLK"
s = "D"

[[device]]
name = "NOT_M1_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "m1b"
g = "m1"
s = "VGND"

[[device]]
name = "NOT_M1_P"
type = "pfet"
w = 0.62
l = 0.15
fingers = 1
d = "m1b"
g = "m1"
s = "VPWR"

[[device]]
name = "MUX_M2_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "m2"
g = "CLK"
s = "m1b"

[[device]]
name = "MUX_M2_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "m2"
g = "CLK"
s = "db"

[[device]]
name = "NOT_M2_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "m2b"
g = "m2"
s = "VGND"

[[device]]
name = "NOT_M2_P"
type = "pfet"
w = 0.62
l = 0.15
fingers = 1
d = "m2b"
g = "m2"
s = "VPWR"

# slave, open through its nfets while CLK is high; the hold pfets cross-couple the two rails
[[device]]
name = "MUX_S1_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "s1"
g = "CLK"
s = "m2b"

[[device]]
name = "MUX_S1_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1"
g = "CLK"
s = "s2b"

[[device]]
name = "NOT_S1_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "s1b"
g = "s1"
s = "VGND"

[[device]]
name = "NOT_S1_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s1b"
g = "s1"
s = "VPWR"

[[device]]
name = "MUX_S2_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "s2"
g = "CLK"
s = "m1b"

[[device]]
name = "MUX_S2_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2"
g = "CLK"
s = "s1b"

[[device]]
name = "NOT_S2_N"
type = "nfet"
w = 0.53
l = 0.15
fingers = 1
d = "s2b"
g = "s2"
s = "VGND"

[[device]]
name = "NOT_S2_P"
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
d = "s2b"
g = "s2"
s = "VPWR"

# outputs
[[device]]
name = "NOT_Q_N"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "Q"
g = "s1b"
s = "VGND"

[[device]]
name = "NOT_Q_P"
type = "pfet"
w = 0.825
l = 0.15
fingers = 1
d = "Q"
g = "s1b"
s = "VPWR"

[[device]]
name = "NOT_QN_N"
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
d = "QN"
g = "s2b"
s = "VGND"

[[device]]
name = "NOT_QN_P"
type = "pfet"
w = 0.825
l = 0.15
fingers = 1
d = "QN"
g = "s2b"
s = "VPWR"

# Outputs, master MUX halves, slave, master inverters, input inverter. No two MUX pfets share a
# diffusion net, so each stands between breaks or beside the inverter that drives it.
[columns]
p = ["NOT_QN_P", "NOT_Q_P", "-", "-", "MUX_M1_P", "-", "-", "MUX_S1_P", "NOT_S2_P", "NOT_S1_P", "MUX_S2_P", "-", "-", "NOT_M1_P", "NOT_M2_P", "-", "-", "NOT_DI_P", "-", "-", "MUX_M2_P"]
n = ["NOT_QN_N", "NOT_Q_N", "-", "-", "MUX_S1_N", "MUX_M1_N", "-", "-", "NOT_S2_N", "NOT_S1_N", "-", "-", "MUX_S2_N", "NOT_M1_N", "NOT_M2_N", "-", "-", "NOT_DI_N", "-", "-", "MUX_M2_N"]
