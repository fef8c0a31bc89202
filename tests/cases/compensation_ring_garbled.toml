# ============================================================================
# compensation_ring_garbled.toml   ring_v1 table left open
# ============================================================================
include = "signoff/amp3.limits.toml"

[[spec]
name    = "ring_v1"
figure  = "ring.ring_v1_mv"
max     = 1
