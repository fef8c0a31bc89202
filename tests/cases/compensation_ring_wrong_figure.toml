# ============================================================================
# compensation_ring_wrong_figure.toml   ring_v1 row holding another figure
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
figure  = "ring.ring_v2_mv"
max     = 0.75
unit    = "mV"
