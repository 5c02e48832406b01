# Values the tool must refuse at load. Each case puts one value into a copy of templates/t272.toml and
# templates/sky130_rules.toml, and names a part of the message it must give.

[[case]]
file = "sky130_rules.toml"
key = "poly_space"
value = "-0.21"
message = "sky130_rules.toml:6: rules.poly_space: -0.21 is not positive (included by"

[[case]]
file = "sky130_rules.toml"
key = "mcon_space"
value = "0"
message = "rules.mcon_space: 0 is not positive"

[[case]]
file = "sky130_rules.toml"
key = "li_area_min"
value = "-1"
message = "rules.li_area_min: -1 is not positive"

[[case]]
file = "sky130_rules.toml"
key = "licon"
value = "nan"
message = "rules.licon: not a finite number"

[[case]]
file = "t272.toml"
key = "route_passes"
value = "0"
message = "t272.toml:9: route_passes: 0 is below 1"

[[case]]
file = "t272.toml"
key = "widen_sites"
value = "-1"
message = "t272.toml:10: widen_sites: -1 is below 0"

[[case]]
file = "t272.toml"
key = "hvtp_side"
value = "-0.005"
message = "t272.toml:32: well.hvtp_side: -0.005 is negative"

[[case]]
file = "t272.toml"
key = "nsdm_side"
value = "-0.005"
message = "t272.toml:33: well.nsdm_side: -0.005 is negative"

# one 5 nm step past the P row limit that licon.9 with psdm.5a sets, and the limit before that rule
[[case]]
file = "t272.toml"
key = "p_width_max"
value = "0.83"
message = "t272.toml:25: rows.p_width_max: with rows.n_width_max (line 23), no poly contact fits between the widest N and P strips"

[[case]]
file = "t272.toml"
key = "p_width_max"
value = "0.85"
message = "no poly contact fits between the widest N and P strips"

# contact heights on a grid no finer than the tracks, and one 5 nm step finer
[[case]]
file = "t272.toml"
key = "contact_step"
value = "0.34"
message = "t272.toml:17: tracks.contact_step: 0.34 is not below the track pitch 0.34"

# Bounds that keep one cell's run to a known count of passes and contact heights, one step past each
[[case]]
file = "t272.toml"
key = "contact_step"
value = "0.02"
message = "t272.toml:17: tracks.contact_step: 0.02 is below 0.025"

[[case]]
file = "t272.toml"
key = "route_passes"
value = "401"
message = "t272.toml:9: route_passes: 401 is above 400"

[[case]]
file = "t272.toml"
key = "route_passes"
value = "1000000"
message = "t272.toml:9: route_passes: 1000000 is above 400"

[[case]]
file = "t272.toml"
key = "widen_sites"
value = "5"
message = "t272.toml:10: widen_sites: 5 is above 4"

[[case]]
file = "t272.toml"
key = "edge_sites"
value = "5"
message = "t272.toml:7: edge_sites: 5 is above 4"

[[case]]
file = "t272.toml"
key = "break_sites"
value = "5"
message = "t272.toml:8: break_sites: 5 is above 4"

[[case]]
file = "t272.toml"
key = "count"
value = "17"
message = "t272.toml:16: tracks.count: 17 is above 16"

[[case]]
file = "t272.toml"
key = "pin_count"
value = "17"
message = "t272.toml:19: tracks.pin_count: 17 is above 16"

# Checks made once the whole template is read, each at the line of its key
[[case]]
file = "t272.toml"
key = "count"
value = "3"
message = "t272.toml:16: tracks.count: tracks at offset 0.17 and pitch 0.34 are not symmetric about the row (height 2.72)"

[[case]]
file = "t272.toml"
key = "pin_count"
value = "5"
message = "t272.toml:19: tracks.pin_count: 5 pin tracks from track 3 reach past track 6, under the VPWR rail"

[[case]]
file = "t272.toml"
key = "pin_first"
value = "0"
message = "t272.toml:18: tracks.pin_first: pin tracks start at track 1 or above"

# one 5 nm step past each limit of the hvtp pieces: hvtp.1 across a side piece, hvtp.4 to the nearest gate, the
# P row, hvtp.2 between the pieces of a three-site cell, and hvtp.1 across the band over the rail
[[case]]
file = "t272.toml"
key = "hvtp_side"
value = "0.375"
message = "t272.toml:32: well.hvtp_side: 0.375 is below hvtp.1's 0.38"

[[case]]
file = "sky130_rules.toml"
key = "hvtp_gate_space"
value = "0.24"
message = "t272.toml:32: well.hvtp_side: the side pieces come 0.235 from the nearest gate, short of hvtp.4's 0.24"

[[case]]
file = "t272.toml"
key = "hvtp_side"
value = "0.39"
message = "t272.toml:32: well.hvtp_side: the side pieces reach down into the P row"

[[case]]
file = "sky130_rules.toml"
key = "hvtp_space"
value = "0.625"
message = "t272.toml:32: well.hvtp_side: the side pieces of a cell with one gate column are 0.62 apart, below hvtp.2's 0.625"

[[case]]
file = "sky130_rules.toml"
key = "hvtp_gate_space"
value = "0.2"
message = "t272.toml:24: rows.p_top: the hvtp band from hvtp.4 above the P row to the top of the rail implant is 0.375 tall, below hvtp.1's 0.38"

# one 5 nm step past each limit of the nsdm step: above the nsdm it steps down from, under nsd.1, and no room
# between the strip end and nsd.5a
[[case]]
file = "t272.toml"
key = "nsdm_side"
value = "1.045"
message = "t272.toml:33: well.nsdm_side: 1.045 is above the nsdm top 1.04 of the widest N strip"

[[case]]
file = "t272.toml"
key = "nsdm_side"
value = "0.185"
message = "t272.toml:33: well.nsdm_side: the nsdm at the sides is narrower than nsd.1"

[[case]]
file = "sky130_rules.toml"
key = "implant_enclosure"
value = "0.315"
message = "t272.toml:33: well.nsdm_side: the strip ends leave no room for a lower nsdm at the sides"

[[case]]
file = "t272.toml"
key = "mcon_pitch"
value = "0.355"
message = "t272.toml:38: rails.mcon_pitch: 0.355 is below the mcon pitch 0.36 (ct.1, ct.2)"

[[case]]
file = "t272.toml"
key = "n_bottom"
value = "0.2"
message = "t272.toml:22: rows.n_bottom: the narrowest N strip holds no contact row among tracks 1 to 6"

[[case]]
file = "t272.toml"
key = "gate_pitch"
value = "0.425"
message = "t272.toml:6: gate_pitch: gate_pitch 0.425 is below the contacted pitch 0.43"

[[case]]
file = "t272.toml"
key = "contact_step"
value = "0"
message = "tracks.contact_step: 0 is not positive"

[[case]]
file = "t272.toml"
key = "name"
value = "\"t272/..\""
message = "t272.toml:2: name: name 't272/..' may hold only letters, digits and underscores"
