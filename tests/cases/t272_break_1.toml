# t272 with a one-site diffusion break, which difftap.3 forbids
name = "t272"
site = "unithd"
site_width = 0.46
height = 2.72
gate_pitch = 0.46
edge_sites = 1
break_sites = 1
route_passes = 120
widen_sites = 4
include = "../../templates/sky130_rules.toml"

[tracks]
offset = 0.17
pitch = 0.34
count = 8
contact_step = 0.035            # poly contact heights
pin_first = 3
pin_count = 2

[rows]
n_bottom = 0.385
n_width_max = 0.53
p_top = 2.335
p_width_max = 0.825

[well]
nwell_bottom = 1.305
nwell_top = 2.91
nwell_extend = 0.19
rail_implant = 0.19
hvtp_side = 0.38                  # hvtp over the rail, down to 0.38 below it at the sides; 0 for none
nsdm_side = 1.015                 # nsdm top at the sides, as in hd; 0 for none

[rails]
met1_width = 0.48
li1_width = 0.17
mcon_pitch = 0.46
