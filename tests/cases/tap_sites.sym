# Tap cell with a width of no sites
name = "tap_sites"
sites = 0

[[tap]]
type = "ptap"
column = 1

[[tap]]
type = "ntap"
column = 1
