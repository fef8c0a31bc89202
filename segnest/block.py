# ============================================================================
# block.py   Pins and test conditions shared by every topology
# ============================================================================
PORTS   = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
VDD_V   = 1.2
VCM_V   = 0.6
CL_F    = 10e-12
IBIAS_A = 10e-6

# Inner nodes of each topology that a bench may probe, as in its template
NODES = {
    "proposed": ("tail", "v1", "v2", "v3", "pb", "d10"),
    "nmc":      ("tail", "v1", "v2", "pb"),
    "nmcnr":    ("tail", "v1", "v2", "pb"),
    "rnmc":     ("tail", "v1", "v2", "pb"),
}
