# ============================================================================
# test_offset_hand.py   Offset sigma against signoff and a Pelgrom estimate
# ============================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from segnest import linear, montecarlo
from segnest.spice import runner
from segnest.units import spice_number

ROOT     = Path(__file__).resolve().parent.parent
NETLIST  = ROOT / "netlists" / "amp3.spice"
SIGNOFF  = ROOT / "tests" / "fixtures" / "offset_signoff_tt.csv"
MODELS   = runner.kit_root() / "libs.tech" / "ngspice" / "models"
SAMPLES  = 30
JOBS     = 2

PARAMETER = re.compile(r"(?m)^\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def tool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc")
    return montecarlo.sample_offsets(NETLIST, "amp3", SAMPLES, folder, JOBS)


@pytest.fixture(scope="module")
def signoff():
    """Offsets of signoff's own run by seed, from the fixture file."""
    lines = SIGNOFF.read_text().splitlines()
    assert lines[0].startswith("# signoff sim signoff/amp3.toml offset"), "fixture names no command"
    assert lines[1] == "seed,vos_mv"
    values = {}
    for line in lines[2:]:
        seed, value = line.split(",")
        values[int(seed)] = float(value)
    assert len(values) == len(lines) - 2 == SAMPLES
    return values


def test_sigma_against_signoff_with_other_seeds(tool, signoff):
    assert not set(signoff) & {montecarlo.seed(number) for number in range(1, SAMPLES + 1)}
    _, ours = montecarlo.statistics(tool)
    _, theirs = montecarlo.statistics(signoff.values())
    assert abs(ours / theirs - 1) <= 0.25


def test_samples_match_signoff_at_its_seeds(signoff, tmp_path):
    def offset(seed):
        folder = tmp_path / f"seed_{seed:03d}"
        text = runner.run(montecarlo.sample_deck(NETLIST, "amp3", seed), folder, "offset", extra=["set ngdebug"])
        return montecarlo.read_sample(text, folder)[0]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        ours = dict(zip(signoff, pool.map(offset, signoff)))

    # ngspice prints seven digits here and eleven in signoff's runs
    for seed, value in signoff.items():
        assert ours[seed] == pytest.approx(value, rel=1e-5, abs=1e-6), f"seed {seed}"


def test_mean_against_nominal_offset(tool, tmp_path):
    # Held only to three standard errors (about 0.9 mV), far above the 35 uV
    # systematic offset, so this catches a sign or scale slip of the mean only.
    nominal = runner.figures(linear.run_bench("offset", NETLIST, tmp_path), ["vos_mv"])["vos_mv"]
    mean, sigma = montecarlo.statistics(tool)
    assert abs(mean - nominal) <= 3 * sigma / math.sqrt(len(tool))


# ----------------------------------------------------------------------------
# Pelgrom estimate
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    """Mismatch parameters of the kit by device type, and the text of its mismatch subcircuits."""
    parameters = {"nmos": {}, "pmos": {}}
    for kind, name, value in PARAMETER.findall((MODELS / "sg13g2_moslv_mismatch.lib").read_text()):
        parameters[kind][name] = spice_number(value)
    for kind in parameters:
        assert set(parameters[kind]) == {"delvto", "factuo", "dw", "dl"}, kind
    return parameters, (MODELS / "sg13g2_moslv_mod_mismatch.lib").read_text()


@pytest.fixture(scope="module")
def first_stage(tmp_path_factory):
    """Size, drain current and gm of m1 to m4 at the tt operating point of the follower."""
    folder = tmp_path_factory.mktemp("op")
    _, devices, op = linear.operating_point(NETLIST.read_text(), linear.corners()["tt"], folder)
    found = {}
    for device in devices:
        if device.name in ("xm1", "xm2", "xm3", "xm4"):
            values = op["devices"][device.name]
            found[device.name[1:]] = {
                "kind":   device.model.removeprefix("sg13_lv_"),
                "w":      spice_number(device.params["w"]),
                "l":      spice_number(device.params["l"]),
                "m":      spice_number(device.params.get("m", "1")),
                "ids":    abs(values["ids"]),
                "gm":     values["gm"],
            }
    assert sorted(found) == ["m1", "m2", "m3", "m4"]
    return found


def spread(parameters, device, name):
    """One device's standard deviation of an area-scaled kit parameter, W and L in um."""
    area = device["m"] * device["w"] * device["l"] * 1e12
    return parameters[device["kind"]][name] / math.sqrt(area)


def test_kit_draws_by_gate_area(kit):
    _, text = kit
    for kind in ("nmos", "pmos"):
        for name, centre in (("delvto", 0), ("factuo", 1)):
            drawn = f"{name}='agauss({centre}, sg13g2_lv_{kind}_{name}_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
            assert text.count(drawn) == 6, drawn


@pytest.fixture(scope="module")
def estimate(kit, first_stage):
    """Input offset sigma in mV from threshold draws alone, and with the current-factor draws added."""
    parameters, _ = kit
    stage = first_stage
    threshold = {name: spread(parameters, device, "delvto") for name, device in stage.items()}
    ratio = stage["m3"]["gm"] / stage["m1"]["gm"]
    vt_only = threshold["m1"] ** 2 + threshold["m2"] ** 2 + ratio ** 2 * (threshold["m3"] ** 2 + threshold["m4"] ** 2)

    # A current error of any of the four devices reaches the input divided by gm1.
    factor = 0.0
    for device in stage.values():
        kind = parameters[device["kind"]]
        relative = (spread(parameters, device, "factuo") ** 2 + (kind["dw"] / device["w"]) ** 2
                    + (kind["dl"] / device["l"]) ** 2)
        factor += (device["ids"] / stage["m1"]["gm"]) ** 2 * relative
    return {"vt_only": math.sqrt(vt_only) * 1e3, "full": math.sqrt(vt_only + factor) * 1e3, "ratio": ratio}


def test_sigma_against_pelgrom(tool, estimate):
    _, sigma = montecarlo.statistics(tool)
    assert abs(sigma / estimate["vt_only"] - 1) <= 0.4


def test_current_factor_terms_are_small(estimate):
    assert estimate["full"] / estimate["vt_only"] - 1 < 0.05
