# ============================================================================
# spec_bad_no_ibias.toml   no bias current
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
corners  = ["tt"]

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 5
