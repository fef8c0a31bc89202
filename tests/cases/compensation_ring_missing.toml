# ============================================================================
# compensation_ring_missing.toml   no ring_v2 row
# ============================================================================
include = "signoff/amp3.limits.toml"
name    = "amp3"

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
