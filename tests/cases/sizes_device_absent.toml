# ============================================================================
# sizes_device_absent.toml   no device table
# ============================================================================
cell     = "amp3"
topology = "proposed"
