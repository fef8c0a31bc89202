# ============================================================================
# sizes_device_empty.toml   device table without devices
# ============================================================================
cell     = "amp3"
topology = "proposed"

[device]
