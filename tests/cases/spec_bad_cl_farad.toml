# ============================================================================
# spec_bad_cl_farad.toml   load of 10 pF written without its scale
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
cl       = 10
vcm      = 0.6
ibias    = "10u"
corners  = ["tt"]

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 5
