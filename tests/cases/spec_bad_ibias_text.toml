# ============================================================================
# spec_bad_ibias_text.toml   bias current with a space before its unit
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
ibias    = "10 uA"
corners  = ["tt"]

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 5
