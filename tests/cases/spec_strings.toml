# ============================================================================
# spec_strings.toml   amp3 limits written as SPICE strings
# ============================================================================
name     = "amp3"
kit      = "ihp-sg13g2"
topology = "proposed"
sizes    = "../../sizes/amp3.toml"
vdd      = "1.2V"
cl       = "10pF"
vcm      = "600mV"
ibias    = "10uA"
corners  = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

[[target]]
name   = "a0"
figure = "loop.a0_db"
min    = "75dB"

[[target]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = "5MEGHz"

[[target]]
name   = "pm"
figure = "loop.pm_deg"
min    = "60deg"

[[target]]
name   = "gm"
figure = "loop.gm_db"
min    = "10"

[[target]]
name   = "psrr_10k"
figure = "psrr.psrr_10k_db"
min    = "50dB"

[[target]]
name   = "idd"
figure = "loop.idd_ua"
max    = "250uA"

[[target]]
name    = "a0_stretch"
figure  = "loop.a0_db"
min     = "90dB"
stretch = true

[[target]]
name    = "cc_total"
figure  = "comp.cc_total_pf"
max     = "3p"
stretch = true

[[target]]
name    = "slew"
figure  = "step.sr_v_per_us"
min     = "5MEG"
stretch = true

[[target]]
name      = "offset"
figure    = "offset.vos_mv"
max       = "2mV"
samples   = 30
statistic = "sigma"
stretch   = true

[[target]]
name    = "psrr_1meg"
figure  = "psrr.psrr_1meg_db"
min     = "20dB"
stretch = true

[[target]]
name    = "area"
figure  = "amp3.area_um2"
max     = 20000
stretch = true
