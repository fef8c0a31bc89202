# ============================================================================
# test_noise.py   Noise bench against hand calculation and reruns
# ============================================================================
import math
from pathlib import Path

import numpy
import pytest

from segnest import linear
from segnest.spice import batch, runner

ROOT       = Path(__file__).resolve().parent.parent
NETLIST    = ROOT / "netlists" / "amp3.spice"
CASES      = ROOT / "tests" / "cases"
NOISE      = batch.Bench("noise", ("vn_1k_nv", "vn_int_uv"))
OPEN_LOOP  = batch.Bench("noise_open_loop", ("vn_1k_open_nv",), deck=CASES / "noise_open_loop.sp")
GENERATORS = batch.Bench("noise_generators", (), deck=CASES / "noise_generators.sp")
CORNERS    = ("tt", "ss_hot", "ff_hot")

BOLTZMANN  = 1.380649e-23
BAND_HZ    = (10.0, 10e6)
FLAT_SLOPE = -0.05
IN_BAND    = 1 / math.sqrt(2)

# ngspice integrates each step as a power law and the check uses trapezoids, which agree
# to 0.2 % at 50 points a decade. The integral limit is held at 2 %, so an output-referred
# total (4 % low at tt) fails as well.
INTEGRAL_TOLERANCE = 0.02
HAND_TOLERANCE     = 0.30
RERUN_TOLERANCE    = 0.01

DENSITY   = ("inoise_spectrum", "onoise_spectrum")
THERMAL   = tuple(f"onoise_n.xdut.{device}.nsg13_lv_{kind}_{part}"
                  for device, kind in (("xm1", "nmos"), ("xm2", "nmos"), ("xm3", "pmos"), ("xm4", "pmos"))
                  for part in ("idid", "igig"))


class CheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def read_columns(path, names):
    """Columns of a wrdata file written with vector names, frequency first."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    wanted = ("frequency", *names)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise CheckError(f"{path}: no column {missing[0]}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(values)
    table = numpy.array(rows)
    if len(rows) < 2 or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise CheckError(f"{path}: needs two or more rows of rising frequency")
    columns = {name: table[:, header.index(name)] for name in wanted}
    for name in names:
        if numpy.any(columns[name] <= 0):
            raise CheckError(f"{path}: {name} is not a positive density")
    return columns


def band_integral_uv(frequency, density, band=BAND_HZ):
    """Noise in uV rms: the density squared, integrated by trapezoids over exactly the band."""
    low, high = band
    if not (math.isclose(frequency[0], low, rel_tol=1e-6) and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise CheckError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return math.sqrt(numpy.trapezoid(density ** 2, frequency)) * 1e6


def flattened(frequency, density, gain):
    """Index of the first point where the density's log-log slope reaches FLAT_SLOPE, inside the follower's band.

    For a power density A/f + W the slope of the density is -0.5 (A/f) / (A/f + W),
    so FLAT_SLOPE is where flicker noise has fallen to a tenth of the power."""
    slope = numpy.diff(numpy.log(density)) / numpy.diff(numpy.log(frequency))
    for index, value in enumerate(slope):
        if abs(gain[index + 1]) < IN_BAND:
            break
        if value >= FLAT_SLOPE:
            return index
    raise CheckError("the density does not flatten inside the follower's band, so no white floor below the UGF")


def hand_floor_nv(gm1, gm3, temp_c):
    """Input-referred thermal noise of a differential pair with a mirror load, 16kT/(3 gm1) (1 + gm3/gm1)."""
    for name, value in (("gm1", gm1), ("gm3", gm3)):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"{name} = {value!r} is not a transconductance")
    kelvin = temp_c + 273.15
    power = 16 * BOLTZMANN * kelvin / (3 * gm1) * (1 + gm3 / gm1)
    return math.sqrt(power) * 1e9


def check_close(name, measured, expected, tolerance):
    if not (math.isfinite(measured) and math.isfinite(expected) and expected > 0):
        raise CheckError(f"{name}: {measured!r} against {expected!r} cannot be compared")
    if abs(measured / expected - 1) > tolerance:
        raise CheckError(f"{name}: {measured:.4g} against {expected:.4g}, {measured / expected:.3f} times,"
                         f" outside {tolerance:.0%}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(bench, corner, folder, netlist=NETLIST):
    job = batch.Job(bench, netlist, "amp3", linear.corners()[corner], (batch.Candidate("own"),), Path(folder))
    return batch.run(job).figures["own"]


@pytest.fixture(scope="module", params=CORNERS)
def bench(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"noise_{request.param}")
    figures = run(NOISE, request.param, folder)
    return request.param, figures, read_columns(folder / "own" / "noise_spectrum.txt", DENSITY)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_tt")
    figures = run(NOISE, "tt", folder)
    return figures, read_columns(folder / "own" / "noise_spectrum.txt", DENSITY)


@pytest.fixture(scope="module")
def generators(tmp_path_factory):
    folder = tmp_path_factory.mktemp("generators")
    run(GENERATORS, "tt", folder)
    return read_columns(folder / "own" / "noise_generators.txt", DENSITY + THERMAL)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    corner = linear.corners()["tt"]
    _, _, op = linear.operating_point(NETLIST.read_text(), corner, tmp_path_factory.mktemp("op"))
    devices = op["devices"]
    return hand_floor_nv(devices["xm1"]["gm"], devices["xm3"]["gm"], corner.temp)


# ----------------------------------------------------------------------------
# Figures against a second computation
# ----------------------------------------------------------------------------
def test_integral_against_the_spectrum(bench):
    _, figures, spectrum = bench
    integral = band_integral_uv(spectrum["frequency"], spectrum["inoise_spectrum"])
    check_close("vn_int_uv", figures["vn_int_uv"], integral, INTEGRAL_TOLERANCE)


def test_density_at_1k_against_the_open_loop(bench, tmp_path):
    corner, figures, _ = bench
    open_loop = run(OPEN_LOOP, corner, tmp_path)
    check_close("vn_1k_nv", figures["vn_1k_nv"], open_loop["vn_1k_open_nv"], RERUN_TOLERANCE)


# ----------------------------------------------------------------------------
# White floor against the hand value
# ----------------------------------------------------------------------------
# The density flattens near 200 kHz at tt, well below the UGF. It flattens there because
# the flicker noise of the mirror (m3, m4) is still falling while the flicker noise of the
# later stages, the auxiliary loop and the bias branch (mb3, m8 to m12), referred back
# through the falling first-stage gain, starts to rise. The white floor of the pair is never exposed, so the total density misses the
# hand value, and the channel noise of m1 to m4 alone is held to it as well.
@pytest.mark.xfail(strict=True, reason="total density at the flattened point (about 49 nV/rtHz at 209 kHz, tt)"
                                      " is 2.7 times the hand floor of about 18 nV/rtHz: mirror flicker"
                                      " and later-stage noise dominate below the UGF")
def test_white_floor_against_hand(typical, hand):
    _, spectrum = typical
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    index = flattened(spectrum["frequency"], spectrum["inoise_spectrum"], gain)
    check_close(f"density at {spectrum['frequency'][index]:.4g} Hz", spectrum["inoise_spectrum"][index] * 1e9,
                hand, HAND_TOLERANCE)


def test_channel_noise_of_the_first_stage_against_hand(typical, generators, hand):
    _, spectrum = typical
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    frequency = spectrum["frequency"][flattened(spectrum["frequency"], spectrum["inoise_spectrum"], gain)]
    matches = numpy.flatnonzero(numpy.isclose(generators["frequency"], frequency, rtol=1e-6))
    assert len(matches) == 1, f"the generator sweep has no point at {frequency:g} Hz"
    index = matches[0]

    # output-referred generators, back to the input
    gain = generators["onoise_spectrum"][index] / generators["inoise_spectrum"][index]
    power = sum(generators[name][index] ** 2 for name in THERMAL)
    check_close(f"channel noise of m1 to m4 at {frequency:.4g} Hz", math.sqrt(power) / gain * 1e9,
                hand, HAND_TOLERANCE)


# ----------------------------------------------------------------------------
# Broken decks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("noise v(out) vinp dec 50 10 10meg\n", "",            "vector inoise_total is not available"),
    ("dc {vcm} ac 1",                        "dc {vcm}",    "exited with 1"),
    ("setplot previous\n",                   "",            "no such vector inoise_spectrum"),
    ("noise v(out) vinp lin 1 1k 1k\n",      "",            "printed no vn_1k_nv"),
    ("print vn_int_uv\n",                    "",            "printed no vn_int_uv"),
    ("inoise_total",                         "inoise_totl", "vector inoise_totl is not available"),
])
def test_deck_without_its_noise_output_fails(tmp_path, old, new, message):
    text = NOISE.path.read_text()
    assert old in text
    deck = tmp_path / "noise.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(runner.SpiceError, match=message):
        run(batch.Bench("noise", NOISE.figures, deck=deck), "tt", tmp_path / "run")


# ----------------------------------------------------------------------------
# Checks on known inputs
# ----------------------------------------------------------------------------
def test_integral_of_a_known_spectrum():
    # (20 nV/rtHz)^2 (1 + 10 kHz/f) from 10 Hz to 10 MHz
    spectrum = read_columns(CASES / "noise_spectrum_good.txt", DENSITY)
    power = (20e-9) ** 2 * ((10e6 - 10) + 10e3 * math.log(1e6))
    assert band_integral_uv(spectrum["frequency"], spectrum["inoise_spectrum"]) == pytest.approx(
        math.sqrt(power) * 1e6, rel=0.01)


def test_flattened_point_of_a_known_spectrum():
    spectrum = read_columns(CASES / "noise_spectrum_good.txt", DENSITY)
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    index = flattened(spectrum["frequency"], spectrum["inoise_spectrum"], gain)
    assert 60e3 <= spectrum["frequency"][index] <= 130e3


def test_narrow_band_fails():
    spectrum = read_columns(CASES / "noise_spectrum_narrow.txt", DENSITY)
    with pytest.raises(CheckError, match="not 10 to 1e"):
        band_integral_uv(spectrum["frequency"], spectrum["inoise_spectrum"])


@pytest.mark.parametrize("name", ["noise_spectrum_falling.txt", "noise_spectrum_rolloff.txt"])
def test_no_flat_point_below_the_ugf_fails(name):
    spectrum = read_columns(CASES / name, DENSITY)
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    with pytest.raises(CheckError, match="does not flatten"):
        flattened(spectrum["frequency"], spectrum["inoise_spectrum"], gain)


@pytest.mark.parametrize("slope, flat", [(FLAT_SLOPE - 0.001, False), (FLAT_SLOPE + 0.001, True)])
def test_slope_just_either_side_of_flat(slope, flat):
    frequency = numpy.logspace(1, 7, 61)
    density = frequency ** slope
    if flat:
        assert flattened(frequency, density, numpy.ones_like(frequency)) == 0
    else:
        with pytest.raises(CheckError):
            flattened(frequency, density, numpy.ones_like(frequency))


@pytest.mark.parametrize("gain, flat", [(IN_BAND * 0.999, False), (IN_BAND * 1.001, True)])
def test_gain_just_either_side_of_the_band_edge(gain, flat):
    frequency = numpy.logspace(1, 7, 61)
    density = numpy.full_like(frequency, 20e-9)
    if flat:
        assert flattened(frequency, density, numpy.full_like(frequency, gain)) == 0
    else:
        with pytest.raises(CheckError):
            flattened(frequency, density, numpy.full_like(frequency, gain))


@pytest.mark.parametrize("name, message", [
    ("noise_spectrum_garbled.txt", "not a number"),
    ("noise_spectrum_no_inoise.txt", "no column inoise_spectrum"),
    ("noise_spectrum_absent.txt", "no such file"),
])
def test_missing_or_garbled_spectrum_fails(name, message):
    with pytest.raises(CheckError, match=message):
        read_columns(CASES / name, DENSITY)


def test_hand_floor_of_known_values():
    # 16 k 300.15 K / (3 * 100 uS) * 1.5 = 3.3152e-16 V^2/Hz
    assert hand_floor_nv(100e-6, 50e-6, 27.0) == pytest.approx(18.208, rel=1e-3)


@pytest.mark.parametrize("gm1, gm3", [(0.0, 50e-6), (100e-6, -1e-6), (float("nan"), 50e-6)])
def test_hand_floor_of_bad_values_fails(gm1, gm3):
    with pytest.raises(CheckError, match="not a transconductance"):
        hand_floor_nv(gm1, gm3, 27.0)


@pytest.mark.parametrize("tolerance", [INTEGRAL_TOLERANCE, HAND_TOLERANCE, RERUN_TOLERANCE])
def test_comparison_just_either_side_of_its_limit(tolerance):
    check_close("inside", 100 * (1 + tolerance * 0.98), 100, tolerance)
    check_close("inside", 100 * (1 - tolerance * 0.98), 100, tolerance)
    with pytest.raises(CheckError, match="outside"):
        check_close("over", 100 * (1 + tolerance * 1.02), 100, tolerance)
    with pytest.raises(CheckError, match="outside"):
        check_close("under", 100 * (1 - tolerance * 1.02), 100, tolerance)


@pytest.mark.parametrize("measured, expected", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_comparison_without_numbers_fails(measured, expected):
    with pytest.raises(CheckError, match="cannot be compared"):
        check_close("broken", measured, expected, HAND_TOLERANCE)
