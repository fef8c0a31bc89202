# ============================================================================
# gmid_spec_garbled.toml   Unclosed corners list
# ============================================================================
corners = ["tt", "ss_cold"
