# ============================================================================
# test_h3_margins_bench.py   Margins bench through the batch runner
# ============================================================================
from pathlib import Path

import pytest

from segnest import corners, render
from segnest.spice import batch
from segnest.units import spice_number

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
TT      = corners.parse("tt")
LEVELS  = {"lo": 0.35, "mid": 0.6, "hi": 0.85}
INNER   = [f"{name}_{level}_{unit}" for level in LEVELS for name, unit in (("m9", "mv"), ("m12", "mv"), ("v3", "v"))]


def margins_job(folder, netlist=NETLIST, cell="amp3", corner=TT, candidates=("current",), topology="proposed"):
    return batch.Job(batch.MARGINS, netlist, cell, corner, tuple(batch.Candidate(name) for name in candidates),
                     Path(folder), topology=topology)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """Figures of two candidates of the drawn sizes in one ngspice process at tt."""
    (result,) = batch.run_all([margins_job(tmp_path_factory.mktemp("margins"), candidates=("first", "second"))], 1)
    return result


# ----------------------------------------------------------------------------
# Output levels and figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", LEVELS)
def test_out_lands_within_5_mv_of_its_level(tt, level):
    assert abs(tt.figures["first"][f"out_{level}_v"] - LEVELS[level]) <= 5e-3


def test_every_figure_is_read_once(tt):
    assert tt.reads == 1
    assert set(tt.figures["first"]) == set(batch.MARGINS.figures)


def test_second_candidate_starts_again_at_the_low_level(tt):
    # The alter of the last op outlives the reset between candidates, so the deck must set the low level again.
    assert tt.figures["second"] == tt.figures["first"]


def test_v3_falls_as_out_rises(tt):
    figures = tt.figures["first"]
    assert figures["v3_lo_v"] > figures["v3_mid_v"] > figures["v3_hi_v"]
    assert figures["m9_lo_mv"] < figures["m9_mid_mv"] < figures["m9_hi_mv"]
    assert figures["m12_lo_mv"] > figures["m12_mid_mv"] > figures["m12_hi_mv"]


# ----------------------------------------------------------------------------
# Topologies without V3
# ----------------------------------------------------------------------------
def test_every_inner_figure_needs_v3():
    assert sorted(batch.MARGINS.absent("nmc")) == sorted(INNER)
    assert batch.MARGINS.absent("proposed") == {}


@pytest.mark.parametrize("topology", ["nmc", "nmcnr", "rnmc"])
def test_deck_without_v3_keeps_only_the_output_levels(topology):
    # The committed cells of the reference schemes are named after their topologies.
    deck = batch.batch_deck(batch.MARGINS, ROOT / "netlists" / f"{topology}.spice", topology, TT,
                            (batch.Candidate("current"),), topology=topology).lower()
    assert "xm9" not in deck and "xm12" not in deck and ".v3" not in deck
    assert all(name not in deck for name in INNER)
    assert [f"print out_{level}_v" in deck for level in LEVELS] == [True, True, True]


def test_runs_on_nmc_with_the_output_levels_alone(tmp_path):
    (result,) = batch.run_all([margins_job(tmp_path, ROOT / "netlists" / "nmc.spice", "nmc", topology="nmc")], 1)
    figures = result.figures["current"]
    assert sorted(figures) == ["out_hi_v", "out_lo_v", "out_mid_v"]
    assert all(abs(figures[f"out_{level}_v"] - LEVELS[level]) <= 5e-3 for level in LEVELS)


def test_figures_of_nmc_name_their_reason():
    found = batch.known_figures("nmc")
    assert {name: found[f"margins.{name}"] for name in INNER} == dict.fromkeys(INNER, "nmc has no node v3")
    assert found["margins.out_lo_v"] is None


# ----------------------------------------------------------------------------
# Replicas of one finger
# ----------------------------------------------------------------------------
def replica_line(name):
    deck = (ROOT / "benches" / "margins.sp").read_text()
    (line,) = [line for line in deck.splitlines() if line.startswith(f"{name} ")]
    return dict(word.split("=") for word in line.split() if "=" in word)


@pytest.mark.parametrize("replica, device", [("xr9", "m9"), ("xr12", "m12")])
def test_replica_is_one_finger_of_the_drawn_device(replica, device):
    sizes = render.read_sizes(ROOT / "sizes" / "amp3.toml")[2][device]
    found = replica_line(replica)
    assert spice_number(found["w"]) * 1e6 == pytest.approx(float(sizes["w"]) / int(sizes["ng"]), abs=1e-9)
    assert spice_number(found["l"]) * 1e6 == pytest.approx(float(sizes["l"]), abs=1e-9)
    assert found["ng"] == "1" and found["mm_ok"] == "0"


# Second reading of the margins at tt: the devices of the block read by name, which only the
# schematic allows, against the replicas that sign-off reads on the extracted netlist.
def test_replicas_read_the_margins_of_the_devices(tmp_path, tt):
    deck = (ROOT / "benches" / "margins.sp").read_text()
    deck = deck.replace("@n.xr9.nsg13_lv_pmos", "@n.xdut.xm9.nsg13_lv_pmos")
    deck = deck.replace("@n.xr12.nsg13_lv_nmos", "@n.xdut.xm12.nsg13_lv_nmos")
    path = tmp_path / "margins_by_name.sp"
    path.write_text(deck.replace(".include ../netlists/amp3.spice", f".include {NETLIST}"))
    bench = batch.Bench("margins", batch.MARGINS.figures, deck=path, needs=batch.MARGINS.needs)
    (result,) = batch.run_all([batch.Job(bench, NETLIST, "amp3", TT, (batch.Candidate("current"),), tmp_path / "run")], 1)
    for name, value in result.figures["current"].items():
        assert value == pytest.approx(tt.figures["first"][name], abs=0.1 if name.endswith("_mv") else 1e-6), name
