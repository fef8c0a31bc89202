# ============================================================================
# spec_bad_phase.toml   phase margin row on a figure no bench prints
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
ibias    = "10u"
corners  = ["tt"]

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 5

[[target]]
name   = "pm"
figure = "loop.phase_deg"
min    = 60
