# ============================================================================
# test_undamped.py   Loop and ring benches on amp3 without its damping branch
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

from segnest import compensation, linear

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def undamped(tmp_path_factory):
    """A copy of the netlist with RD and CD taken out, so CC hangs on a high-impedance V3."""
    folder = tmp_path_factory.mktemp("undamped")
    text = (ROOT / "netlists" / "amp3.spice").read_text()
    (folder / "amp3.spice").write_text(compensation.without(text, "rd", "cd"))
    return folder


def run(bench, folder):
    return linear.run_bench(bench, folder / "amp3.spice", folder)


@pytest.fixture(scope="module")
def loop_run(undamped):
    run("loop", undamped)
    return undamped


def test_loop_bench_prints_no_figure(loop_run):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py"), str(loop_run)], capture_output=True, text=True)
    assert post.returncode != 0
    assert "does not decay" in post.stderr
    assert post.stdout == ""


# The post script stops at the first follower that rings, so each is held to the check alone.
@pytest.mark.parametrize("tag", ["", "lo", "hi"], ids=["vcm", "lo", "hi"])
def test_every_follower_rings(loop_run, tag):
    post = linear.loop_post()
    follower = next(follower for follower in post.FOLLOWERS if follower.tag == tag)
    with pytest.raises(post.MeasurementError, match="does not decay"):
        post.check_decay(loop_run, follower)


def test_ring_bench_exceeds_its_goal(undamped):
    text = run("ring", undamped)
    values = dict(re.findall(r"(?m)^(ring_v[12]_mv) = (\S+)", text))
    assert float(values["ring_v1_mv"]) > 1
    assert float(values["ring_v2_mv"]) > 1
