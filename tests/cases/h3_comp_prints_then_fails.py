# ============================================================================
# h3_comp_prints_then_fails.py   Stand-in comp bench, figure then exit 1
# ============================================================================
import sys

print("cc_total_pf = 3.5000")
print("comp: the netlist was cut short after its figure", file=sys.stderr)
sys.exit(1)
