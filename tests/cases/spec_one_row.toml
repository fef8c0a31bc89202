# ============================================================================
# spec_one_row.toml   amp3 held to its unity-gain frequency alone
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
