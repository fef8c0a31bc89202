# ============================================================================
# test_h1_step_misses.py   Listed misses of the step bench and its runner
# ============================================================================
import importlib.util
import math

import numpy as np
import pytest

from segnest.spice import batch

spec = importlib.util.spec_from_file_location("step_post", batch.ROOT / "benches" / "step_post.py")
step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_post)

# ----------------------------------------------------------------------------
# Synthetic run on the deck's timing
# ----------------------------------------------------------------------------
DT      = 1e-9
EDGE    = 50e-9
STARTS  = (200e-9, 3.25e-6)
MIDDLES = tuple(start + EDGE / 2 for start in STARTS)
STOP    = 6.3e-6
TIME    = np.arange(round(STOP / DT) + 1) * DT

# input levels and output before the first edge of each instance, in V
LEVELS = {
    step_post.FOLLOWER:     ((0.6, 0.65), 0.6),
    step_post.CAPACITIVE:   ((0.85, 0.35), 0.35),
    step_post.LOADED:       ((0.85, 0.35), 0.35),
    step_post.LOADED_SMALL: ((0.6, 0.55), 0.6),
}


def trapezoid(first, second):
    share = np.clip((TIME - STARTS[0]) / EDGE, 0, 1) - np.clip((TIME - STARTS[1]) / EDGE, 0, 1)
    return first + (second - first) * share


def exponential(tau):
    return lambda x: np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / tau), 0.0)


def waves(responses=None):
    """Columns of step_tran.dat: every output settles by its response from each input edge's midpoint."""
    columns = {"time": TIME}
    for instance, ((first, second), low) in LEVELS.items():
        rising, falling = (responses or {}).get(instance.name, (exponential(10e-9), exponential(10e-9)))
        step = instance.gain * (second - first)
        columns[instance.source] = trapezoid(first, second)
        columns[instance.output] = low + step * (rising(TIME - MIDDLES[0]) - falling(TIME - MIDDLES[1]))
    return columns


def write(path, columns, header):
    table = np.column_stack([columns[name] for name in header])
    lines = [" " + " ".join(f"{name:<22}" for name in header)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Topologies without V3 in the batch
# ----------------------------------------------------------------------------
# The deck of nmc writes no step_v3.dat, so the runner must pass --absent v3 to the
# post script although no step figure needs V3 (batch.STEP.post_nodes).
def test_step_post_runs_on_nmc_without_v3_file(tmp_path):
    write(tmp_path / step_post.STEP_RUN, waves(), step_post.HEADER)
    found, _ = batch.post_figures(batch.STEP, tmp_path, "nmc")
    assert sorted(found) == sorted(batch.STEP.post_figures)


def test_step_post_runs_on_proposed_with_v3_file(tmp_path):
    columns = waves()
    columns[step_post.V3] = np.full_like(TIME, 0.6)
    write(tmp_path / step_post.STEP_RUN, columns, step_post.HEADER)
    write(tmp_path / step_post.V3_RUN, columns, step_post.V3_HEADER)
    found, _ = batch.post_figures(batch.STEP, tmp_path, "proposed")
    assert list(found) == list(batch.STEP.post_figures)
    assert found["ts500_ns"] == pytest.approx(10 * math.log(100), abs=1)


# ----------------------------------------------------------------------------
# Plateau drift of the capacitive stage
# ----------------------------------------------------------------------------
# The 1 Gohm DC path drifts OUT by 0.5 mV/us on the 0.85 V plateau, so the final
# value, a mean over the last fifth, lies about 1.4 mV under the output just
# after the edge. A tail that settles from above is then timed against a band
# shifted by a quarter of its width.
DRIFT = -0.5e-3 / 1e-6


def tail_from_above(share, slow, fast=5e-9):
    return lambda x: np.where(x > 0, 1 - (1 + share) * np.exp(-np.maximum(x, 0) / fast)
                              + share * np.exp(-np.maximum(x, 0) / slow), 0.0)


@pytest.mark.xfail(strict=True,
                   reason="the capacitive stage's ts500 is read against the mean of a drifting plateau, "
                          "so a tail from above reads 145 ns where it settles in 55 ns")
def test_plateau_drift_leaves_rising_settling_alone(tmp_path):
    share, slow = 0.012, 300e-9
    columns = waves({step_post.CAPACITIVE.name: (tail_from_above(share, slow), exponential(10e-9))})
    held = np.clip(TIME, MIDDLES[0], STARTS[1]) - MIDDLES[0]
    columns[step_post.CAPACITIVE.output] = columns[step_post.CAPACITIVE.output] + DRIFT * held
    columns[step_post.V3] = np.full_like(TIME, 0.6)
    write(tmp_path / step_post.STEP_RUN, columns, step_post.HEADER)
    write(tmp_path / step_post.V3_RUN, columns, step_post.V3_HEADER)

    found = step_post.figures(tmp_path)
    settled = slow * math.log(share / 0.01) * 1e9
    assert found["ts500_ns"] == pytest.approx(settled, rel=0.1)


def test_plateau_drift_on_the_hold_check_passes(tmp_path):
    # The same drift over the final window alone stays within the hold limit.
    columns = waves()
    held = np.clip(TIME, MIDDLES[0], STARTS[1]) - MIDDLES[0]
    columns[step_post.CAPACITIVE.output] = columns[step_post.CAPACITIVE.output] + DRIFT * held
    columns[step_post.V3] = np.full_like(TIME, 0.6)
    write(tmp_path / step_post.STEP_RUN, columns, step_post.HEADER)
    write(tmp_path / step_post.V3_RUN, columns, step_post.V3_HEADER)
    assert step_post.figures(tmp_path)["ts500_ns"] == pytest.approx(10 * math.log(100), abs=1)
