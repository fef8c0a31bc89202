# ============================================================================
# __init__.py   Batch ngspice runner of segnest
# ============================================================================
from segnest.spice.runner import SpiceError, figures, prepare, run

__all__ = ["SpiceError", "figures", "prepare", "run"]
