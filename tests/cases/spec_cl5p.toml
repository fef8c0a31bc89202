# ============================================================================
# spec_cl5p.toml   amp3 at CL 5 pF
# ============================================================================
# The rows of specs/amp3.toml at another load, for the same sizes.

name     = "amp3_cl5p"
kit      = "ihp-sg13g2"
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = 1.2
cl       = "5p"
vcm      = 0.6
ibias    = "10u"
corners  = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# ----------------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------------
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

# ----------------------------------------------------------------------------
# Stretch rows
# ----------------------------------------------------------------------------
[[target]]
name    = "a0_stretch"
figure  = "loop.a0_db"
min     = 90
stretch = true

[[target]]
name    = "cc_total"
figure  = "comp.cc_total_pf"
max     = 3
stretch = true

[[target]]
name    = "slew"
figure  = "step.sr_v_per_us"
min     = 5
stretch = true

# sigma over the mismatch samples
[[target]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 2
samples   = 30
statistic = "sigma"
stretch   = true

[[target]]
name    = "psrr_1meg"
figure  = "psrr.psrr_1meg_db"
min     = 20
stretch = true

[[target]]
name    = "area"
figure  = "amp3.area_um2"
max     = 20000
stretch = true
