# ============================================================================
# compensation_ring_text_max.toml   ring_v1 max written as text
# ============================================================================
include = "signoff/amp3.limits.toml"
name    = "amp3"

[[spec]]
name    = "ring_v2"
figure  = "ring.ring_v2_mv"
max     = 1.25
unit    = "mV"

[[spec]]
name    = "ring_v1"
figure  = "ring.ring_v1_mv"
max     = "1m"
unit    = "mV"
