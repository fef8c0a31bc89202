# ============================================================================
# compensation_ring_twice.toml   ring_v1 given twice
# ============================================================================
include = "signoff/amp3.limits.toml"
name    = "amp3"

[[spec]]
name    = "ring_v1"
figure  = "ring.ring_v1_mv"
max     = 0.75
unit    = "mV"

[[spec]]
name    = "ring_v2"
figure  = "ring.ring_v2_mv"
max     = 1.25
unit    = "mV"

[[spec]]
name    = "ring_v1"
figure  = "ring.ring_v1_mv"
max     = 2
unit    = "mV"
