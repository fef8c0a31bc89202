# ============================================================================
# test_hand_check.py   Loop figures against hand calculation and the ac bench
# ============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from segnest import linear
from segnest.block import CL_F

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()


def run_bench(name, folder):
    """A bench at tt, as the Makefile's main job runs it."""
    text = linear.run_bench(name, ROOT / "netlists" / "amp3.spice", folder)
    return dict((key, float(value)) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", text))


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    figures = run_bench("loop", folder)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py"), str(folder)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures.update((key, float(value)) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))
    return figures


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """UGF and PM from the gm values and capacitances of the operating point at tt.

    Above the pole-zero doublet the loop gain falls as gm1 gm8 / (gm10 s CL),
    raised by (1 + CD/CC) because CD carries the V3 current too. The closed
    inner loop (V1, V2, V3) costs the phase of its first-order term,
    atan(w C2 / (gm6 gm10 RD)), and the mirror at M11 that of its pole."""
    folder = tmp_path_factory.mktemp("hand")
    _, _, op = linear.operating_point(NETLIST, linear.corners()["tt"], folder)
    device = op["devices"]

    def value(name, key):
        return device["x" + name][key]

    def gate(name):
        return value(name, "cgg") + value(name, "cgsol") + value(name, "cgdol")

    def drain(name):
        return value(name, "cdd") + value(name, "cjd") + value(name, "cgdol")

    cc, cd, rd = device["xcc"]["c"], device["xcd"]["c"], device["xrd"]["r"]
    ugf = value("m2", "gm") * value("m8", "gm") / (2 * math.pi * value("m10", "gm") * CL_F) * (1 + cd / cc)
    c2 = gate("m8") + gate("m10") + drain("m5") + drain("m6")
    mirror = value("m11", "gm") / (2 * math.pi * (gate("m11") + gate("m12") + drain("m10")))
    inner = math.atan(2 * math.pi * ugf * c2 / (value("m6", "gm") * value("m10", "gm") * rd))
    pm = 90 - math.degrees(inner) - math.degrees(math.atan(ugf / mirror))
    return {"ugf_mhz": ugf / 1e6, "pm_deg": pm}


# ----------------------------------------------------------------------------
# Hand calculation, tight enough to catch a factor of 2
# ----------------------------------------------------------------------------

def test_ugf_against_hand_calculation(loop, hand):
    assert 0.8 < loop["ugf_mhz"] / hand["ugf_mhz"] < 1.25


def test_pm_against_hand_calculation(loop, hand):
    # The hand figure leaves out the lag of the doublet and of the poles above 300 MHz, so it reads high.
    assert 0 <= hand["pm_deg"] - loop["pm_deg"] < 15


# ----------------------------------------------------------------------------
# Second simulation: the loop opened at AC
# ----------------------------------------------------------------------------

def test_a0_and_ugf_against_the_ac_bench(loop, tmp_path):
    opened = run_bench("ac", tmp_path)
    assert abs(opened["a0_ol_db"] - loop["a0_db"]) < 0.5
    assert abs(opened["ugf_ol_mhz"] / loop["ugf_mhz"] - 1) < 0.05
