# ============================================================================
# test_h3_margins_hand.py   Sigma of V3 against a mirror mismatch estimate
# ============================================================================
import math
import re
from pathlib import Path

import pytest

from segnest import compensation, linear, montecarlo
from segnest.spice import runner
from segnest.units import spice_number

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
MODELS  = runner.kit_root() / "libs.tech" / "ngspice" / "models"
SAMPLES = 30
JOBS    = 2
FACTOR  = 1.5

SECTION   = re.compile(r"(?ms)^\.LIB mos_tt_mismatch\s*$(.*?)^\.ENDL mos_tt_mismatch\s*$")
INCLUDE   = re.compile(r"(?m)^\s*\.include\s+(\S+)\s*$")
PARAMETER = re.compile(r"(?m)^\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)\s*$")

# Devices whose currents set V3: M9 against MB3 (fed by MB2 against MB1), and M12
# against M11 (fed by M10 against M8, whose current M7 sets against MB1).
DEVICES = ("xmb1", "xmb2", "xmb3", "xm7", "xm8", "xm9", "xm10", "xm11", "xm12")


# ----------------------------------------------------------------------------
# Kit and operating point
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    """Mismatch parameters by device type, from the files that the mos_tt_mismatch section reads."""
    section = SECTION.search((MODELS / "cornerMOSlv.lib").read_text())
    assert section, "cornerMOSlv.lib has no mos_tt_mismatch section"
    includes = INCLUDE.findall(section[1])
    assert includes == ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"], includes

    parameters = {"nmos": {}, "pmos": {}}
    for kind, name, value in PARAMETER.findall((MODELS / includes[0]).read_text()):
        parameters[kind][name] = spice_number(value)
    for kind in parameters:
        assert set(parameters[kind]) == {"delvto", "factuo", "dw", "dl"}, kind

    # The threshold and current factor are drawn by gate area, W and L as absolute values.
    text = (MODELS / includes[1]).read_text()
    for kind in ("nmos", "pmos"):
        for drawn in (f"delvto='agauss(0, sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
                      f"factuo='agauss(1, sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
                      f"w='agauss(w, sg13g2_lv_{kind}_dw_mm, (mm_ok != 1 ? 0 : 1))'",
                      f"l='agauss(l, sg13g2_lv_{kind}_dl_mm, (mm_ok != 1 ? 0 : 1))'"):
            assert text.count(drawn) == 6, drawn
    return parameters


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    """Size, drain current, gm and gds of the devices that set V3, at the tt operating point with OUT at 0.6 V."""
    folder = tmp_path_factory.mktemp("op")
    _, found, op = linear.operating_point(NETLIST.read_text(), linear.corners()["tt"], folder)
    assert abs(op["nodes"]["out"] - 0.6) <= 5e-3
    values = {}
    for device in found:
        if device.name in DEVICES:
            point = op["devices"][device.name]
            values[device.name] = {
                "kind": device.model.removeprefix("sg13_lv_"),
                "w":    spice_number(device.params["w"]),
                "l":    spice_number(device.params["l"]),
                "m":    spice_number(device.params.get("m", "1")),
                "ids":  abs(point["ids"]),
                "gm":   point["gm"],
                "gds":  point["gds"],
            }
    assert sorted(values) == sorted(DEVICES)
    return values


@pytest.fixture(scope="module")
def inner(tmp_path_factory):
    """R3 at DC with the DC path of V3, and the current of that path, at the tt operating point."""
    folder = tmp_path_factory.mktemp("inner")
    _, found, op = linear.operating_point(NETLIST.read_text(), linear.corners()["tt"], folder)
    chain = sum(op["devices"][device.name]["r"] for device in found if re.fullmatch(r"xrb\d+", device.name))
    assert chain > 0, "the netlist has no DC path of V3"
    return {"r3": compensation.inner_resistance(linear.linear_elements(found, op)),
            "path": (op["nodes"]["v3"] - op["nodes"]["pb"]) / chain}


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def spreads(parameters, device):
    """Sigma of the threshold in V and of the relative current factor of one device, W and L in um."""
    kind = parameters[device["kind"]]
    area = device["m"] * device["w"] * device["l"] * 1e12
    threshold = kind["delvto"] / math.sqrt(area)
    factor = math.sqrt((kind["factuo"] / math.sqrt(area)) ** 2 + (kind["dw"] / device["w"]) ** 2
                       + (kind["dl"] / device["l"]) ** 2)
    return threshold, factor


def combine(*terms):
    """Sum of (coefficient, {draw: weight}) terms, each draw a threshold or current factor of one device."""
    total = {}
    for coefficient, weights in terms:
        for draw, weight in weights.items():
            total[draw] = total.get(draw, 0.0) + coefficient * weight
    return total


def v3_sigma(parameters, devices, r3):
    """Sigma of V3 in mV from the current error of M9 less that of M12, times I9 R3.

    R3 is the resistance into V3 at DC, with the DC path to pb and its feedback through M9."""
    ratio = {name: device["gm"] / device["ids"] for name, device in devices.items()}

    def threshold(name):
        return {("threshold", name): 1.0}

    def factor(name):
        return {("factor", name): 1.0}

    def diode(name, current):
        # Gate shift of a diode, or of M8 whose current the loop holds at that of M7
        return combine((1.0, threshold(name)), (1 / ratio[name], current), (-1 / ratio[name], factor(name)))

    def copy(name, gate):
        # Relative current error of a device whose gate follows the gate shift
        return combine((1.0, factor(name)), (ratio[name], gate), (-ratio[name], threshold(name)))

    reference = diode("xmb1", {})
    m9 = copy("xm9", diode("xmb3", copy("xmb2", reference)))
    m12 = copy("xm12", diode("xm11", copy("xm10", diode("xm8", copy("xm7", reference)))))
    error = combine((1.0, m9), (-1.0, m12))

    variance = 0.0
    for (kind, name), weight in error.items():
        vt, beta = spreads(parameters, devices[name])
        variance += (weight * (vt if kind == "threshold" else beta)) ** 2
    return math.sqrt(variance) * devices["xm9"]["ids"] * r3 * 1e3


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc")
    samples = montecarlo.run_samples(NETLIST, "amp3", SAMPLES, folder, JOBS, bench=montecarlo.SAMPLED["margins"])
    return [sample.figures["v3_mid_v"] * 1e3 for sample in samples]


def test_v3_sigma_against_the_mirror_estimate(kit, devices, inner, sampled):
    estimate = v3_sigma(kit, devices, inner["r3"])
    _, sigma = montecarlo.statistics(sampled)
    print(f"V3 sigma at tt, OUT 0.6 V: estimate {estimate:.1f} mV, {SAMPLES} samples {sigma:.1f} mV")
    assert 1 / FACTOR <= estimate / sigma <= FACTOR, f"estimate {estimate:.1f} mV, samples {sigma:.1f} mV"


def test_mirror_currents_match_at_the_operating_point(devices, inner):
    # M8 and M7 carry one current, as do M10 and M11. The DC path carries the difference
    # of M9 and M12 out of V3 and into pb, where MB3 makes up the rest of MB2's current.
    for first, second in (("xm8", "xm7"), ("xm10", "xm11")):
        assert devices[first]["ids"] == pytest.approx(devices[second]["ids"], rel=1e-3), (first, second)
    path = inner["path"]
    assert devices["xm9"]["ids"] == pytest.approx(devices["xm12"]["ids"] + path, rel=1e-3)
    assert devices["xmb3"]["ids"] + path == pytest.approx(devices["xmb2"]["ids"], rel=1e-3)
