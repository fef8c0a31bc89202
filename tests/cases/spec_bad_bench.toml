# ============================================================================
# spec_bad_bench.toml   gain margin row on a misspelt bench
# ============================================================================
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
vcm      = 0.6
ibias    = "10u"
corners  = ["tt"]

[[target]]
name   = "gm"
figure = "lop.gm_db"
min    = 10
