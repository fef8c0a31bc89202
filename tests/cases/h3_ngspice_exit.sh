#!/bin/sh
# ============================================================================
# h3_ngspice_exit.sh   Stand-in ngspice that fails without an Error line
# ============================================================================
echo "Circuit: stand-in"
exit 3
