# ============================================================================
# spec_garbled.toml   corner list of amp3 not closed
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
ibias    = "10u"
corners  = ["tt", "ss_cold", "ff_hot"

[[target]]
name   = "a0"
figure = "loop.a0_db"
min    = 75
