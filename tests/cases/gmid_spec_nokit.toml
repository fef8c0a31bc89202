# ============================================================================
# gmid_spec_nokit.toml   A corner the kit does not have
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
ibias    = 10e-6
corners  = ["tt", "nokit"]

[[target]]
name   = "a0"
figure = "loop.a0_db"
min    = 75

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 5

[[target]]
name   = "pm"
figure = "loop.pm_deg"
min    = 60

[[target]]
name   = "gm"
figure = "loop.gm_db"
min    = 10

[[target]]
name   = "psrr_10k"
figure = "psrr.psrr_10k_db"
min    = 50

[[target]]
name   = "idd"
figure = "loop.idd_ua"
max    = 250
