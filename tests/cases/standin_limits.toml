# ===========================================================================
# standin_limits.toml  Two corners and two samples for the stand-in tests
# ===========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "hot"
process = "tt"
vdd     = 1.20
temp    = 125

[[spec]]
name   = "swing_min"
figure = "link.swing_min_v"
min    = 0.540

[[spec]]
name   = "swing_max"
figure = "link.swing_max_v"
max    = 0.660

[[spec]]
name    = "swing_min_mismatch"
figure  = "link.swing_min_v"
min     = 0.540
samples = 2

[[spec]]
name    = "swing_max_mismatch"
figure  = "link.swing_max_v"
max     = 0.660
samples = 2

[[spec]]
name   = "swing_edge_min"
figure = "link.swing_edge_min_v"
min    = 0.540

[[spec]]
name    = "swing_edge_min_mismatch"
figure  = "link.swing_edge_min_v"
min     = 0.540
samples = 2
