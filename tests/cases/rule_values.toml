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
key = "hvtp_band"
value = "-0.005"
message = "t272.toml:32: well.hvtp_band: -0.005 is negative"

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

# one 5 nm step past hvtp.3 below the widest P strip, into the widest N strip, and below hvtp.1
[[case]]
file = "t272.toml"
key = "hvtp_band"
value = "1.385"
message = "t272.toml:32: well.hvtp_band: the hvtp band encloses the widest P strip by 0.175 below, short of hvtp.3's 0.18"

[[case]]
file = "t272.toml"
key = "hvtp_band"
value = "1.81"
message = "t272.toml:32: well.hvtp_band: the hvtp band reaches down into the widest N strip"

[[case]]
file = "sky130_rules.toml"
key = "hvtp_width"
value = "1.475"
message = "t272.toml:32: well.hvtp_band: the hvtp band is 1.47 tall, below hvtp.1's 1.475"

# the P row clears the VPWR edge by 0.385, so the rule is raised one step past that
[[case]]
file = "sky130_rules.toml"
key = "hvtp_enclosure"
value = "0.39"
message = "t272.toml:24: rows.p_top: the hvtp band, which ends at the VPWR edge, encloses the P row by 0.385 above, short of hvtp.3's 0.39"

# the hvt pfet's model and Magic type, which only a template with an hvtp band reads, given as numbers
[[case]]
file = "sky130_rules.toml"
key = "pfet_hvt"
value = "3"
message = "sky130_rules.toml:52: models.pfet_hvt: not a string (included by"

[[case]]
file = "sky130_rules.toml"
key = "pmos_hvt"
value = "3"
message = "magic.pmos_hvt: not a string"

[[case]]
file = "t272.toml"
key = "mcon_pitch"
value = "0.355"
message = "t272.toml:37: rails.mcon_pitch: 0.355 is below the mcon pitch 0.36 (ct.1, ct.2)"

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
