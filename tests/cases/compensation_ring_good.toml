# ============================================================================
# compensation_ring_good.toml   unequal ring limits, ring_v2 first
# ============================================================================
include = "signoff/amp3.limits.toml"
name    = "amp3"

[[spec]]
name    = "ring_v2"
figure  = "ring.ring_v2_mv"
max     = 1.25
unit    = "mV"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_10k_db"
max     = 0.5
unit    = "dB"

[[spec]]
name    = "ring_v1"
figure  = "ring.ring_v1_mv"
max     = 0.75
unit    = "mV"
