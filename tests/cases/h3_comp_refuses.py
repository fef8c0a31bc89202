# ============================================================================
# h3_comp_refuses.py   Stand-in comp bench, a reason and exit 1
# ============================================================================
import sys

print("* cap_typ, cases")
print("comp: cap_cmim c1 has no l", file=sys.stderr)
sys.exit(1)
