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
message = "no poly contact fits between the widest N and P strips"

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
message = "contact_step must be below the track pitch"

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
