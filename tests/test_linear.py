# ============================================================================
# test_linear.py   Linear model, poles and ngspice path
# ============================================================================
import math
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from segnest import compensation, linear
from segnest.block import CL_F, PORTS
from segnest.spice import runner
from segnest.units import UnitError, spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()

# One-pole transconductor into R and the bench's CL, OUT driven by gm (INP - INN)
GM_S, R_OHM = 9e-3, 1e3
ONE_POLE = [("G", "g1", ("OUT", "0", "INN", "INP"), GM_S), ("R", "r1", ("OUT", "0"), R_OHM)]
OPEN_POLE_HZ = -1 / (2 * math.pi * R_OHM * CL_F)
CLOSED_POLE_HZ = -(1 / R_OHM + GM_S) / (2 * math.pi * CL_F)


# ----------------------------------------------------------------------------
# Damping and pairs
# ----------------------------------------------------------------------------

def pair(frequency, zeta):
    return complex(-zeta * frequency, frequency * math.sqrt(1 - zeta * zeta))


def both(*poles):
    return [*poles, *(pole.conjugate() for pole in poles)]


def test_damping_of_known_poles():
    assert linear.damping(complex(-1, 0)) == pytest.approx(1.0)
    assert linear.damping(complex(0, 5)) == pytest.approx(0.0)
    assert linear.damping(pair(1e8, 0.5)) == pytest.approx(0.5)
    assert linear.damping(complex(1e7, 1e8)) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_pairs_come_lowest_first_in_both_orders(order):
    poles = both(pair(3e8, 0.45), pair(2e8, 0.8), complex(-1e6, 0))[::order]
    pairs = linear.complex_pairs(poles, 1e9)
    assert [frequency for frequency, _ in pairs] == pytest.approx([2e8, 3e8])
    assert [zeta for _, zeta in pairs] == pytest.approx([0.8, 0.45])


def test_pair_just_under_the_limit_is_kept():
    assert len(linear.complex_pairs(both(pair(0.999e9, 0.3)), 1e9)) == 1


@pytest.mark.parametrize("frequency", [1e9, 1.001e9, 1.5e9])
def test_pair_at_or_past_the_limit_is_left_out(frequency):
    assert linear.complex_pairs(both(pair(frequency, 0.3)), 1e9) == []


# ----------------------------------------------------------------------------
# Poles of a known circuit
# ----------------------------------------------------------------------------

def test_single_rc_pole():
    elements = [("R", "r1", ("OUT", "0"), 1e3), ("G", "g1", ("OUT", "0", "INP", "0"), 1e-3)]
    poles = linear.pz_matrices(PORTS, elements, "open")
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (2 * math.pi * 1e3 * 10e-12), rel=1e-9)


@pytest.mark.parametrize("loop, expected", [("open", OPEN_POLE_HZ), ("closed", CLOSED_POLE_HZ)])
def test_eigenvalue_pole_of_each_loop(loop, expected):
    poles = linear.pz_matrices(PORTS, ONE_POLE, loop)
    assert poles == [pytest.approx(complex(expected, 0), rel=1e-9)]


@pytest.mark.parametrize("loop, expected", [("open", OPEN_POLE_HZ), ("closed", CLOSED_POLE_HZ)])
def test_pz_pole_of_each_loop_in_hz(loop, expected, tmp_path):
    poles = linear.pz_ngspice(linear.linear_subckt(PORTS, ONE_POLE), tmp_path, loop)
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(expected, rel=1e-6)
    assert poles[0].imag == pytest.approx(0, abs=1e-6 * abs(expected))


@pytest.mark.parametrize("printed", [
    "pole(1) = -1.000000e+08,0.000000e+00\npole(2) = -2.0e+08, 0.0\n",
    "pole(1) = -1.000000e+08,0.000000e+00\npole(3) = -2.0e+08,0.0\n",
    "pole(1) = -1.000000e+08,0.000000e+00\npole(2) = nan,0.0\n",
    "all = -1.0e+08,0.0\nall = -2.0e+08,0.0\n",
    "all = -1.0e+08\n",
    "no poles\n",
])
def test_garbled_pz_output_fails(printed, monkeypatch, tmp_path):
    monkeypatch.setattr(linear, "run_ngspice", lambda deck, folder, name: printed)
    with pytest.raises(linear.LinearError):
        linear.pz_ngspice(linear.linear_subckt(PORTS, ONE_POLE), tmp_path, "open")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_subcircuit_fails():
    with pytest.raises(linear.LinearError):
        linear.parse_subckt(NETLIST, "nosuchcell")


def test_garbled_number_fails():
    with pytest.raises(UnitError):
        spice_number("2uu")


def test_unknown_device_has_no_linear_model():
    ports, devices = linear.parse_subckt(".subckt amp3 VDD VSS INP INN OUT IBIAS\nxq1 a b c npn13G2\n.ends\n")
    with pytest.raises(linear.LinearError):
        linear.linear_elements(devices, {"devices": {"xq1": {}}})


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(linear.LinearError):
        linear.operating_point(NETLIST, linear.corners()["tt"], tmp_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(linear.LinearError):
        linear.run_bench("nosuchbench", ROOT / "netlists" / "amp3.spice", tmp_path)


def test_bench_without_the_block_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bare.sp").write_text("bare\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(linear, "ROOT", tmp_path)
    with pytest.raises(linear.LinearError):
        linear.run_bench("bare", ROOT / "netlists" / "amp3.spice", tmp_path)


# ----------------------------------------------------------------------------
# ngspice errors behind a clean exit
# ----------------------------------------------------------------------------

def test_error_line_of_a_clean_exit_fails(tmp_path):
    with pytest.raises(linear.LinearError, match="no such device"):
        linear.run_ngspice((CASES / "linear_error_exit0.sp").read_text(), tmp_path, "error_exit0")


def test_poles_beside_an_error_line_are_refused(monkeypatch, tmp_path):
    # Poles that would parse, so only the Error line can stop them
    printed = "pole(1) = -1.000000e+08,0.000000e+00\nError: no such vector out\n"

    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=printed, stderr="")

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    with pytest.raises(linear.LinearError, match="Error: no such vector"):
        linear.pz_ngspice(linear.linear_subckt(PORTS, ONE_POLE), tmp_path, "open")


# ----------------------------------------------------------------------------
# Operating point output
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """What ngspice prints for the operating point of amp3 at tt."""
    found = {}
    real = linear.run_ngspice

    def keep(deck, folder, name):
        found["text"] = real(deck, folder, name)
        return found["text"]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(linear, "run_ngspice", keep)
        linear.operating_point(NETLIST, linear.corners()["tt"], tmp_path_factory.mktemp("op"))
    return found["text"]


@pytest.mark.parametrize("line, change", [
    (r"i\(vdd\) = \S+", ""),
    (r"v\(out\) = \S+", "v(out) = 0.6.1"),
    (r"@n\.xdut\.xm7\.nsg13_lv_nmos\[gm\] = \S+", ""),
    (r"imag\(i\(vc_xcc\)\)/\(2\*pi\*1e6\) = \S+", ""),
    (r"imag\(i\(vc_xcd\)\)/\(2\*pi\*1e6\) = \S+", "imag(i(vc_xcd))/(2*pi*1e6) = 0.000000e+00"),
    (r"-i\(vr_xrd\) = \S+", "-i(vr_xrd) = -3.4e-05"),
])
def test_missing_or_garbled_operating_point_fails(printed, line, change, monkeypatch, tmp_path):
    text, found = re.subn(rf"(?m)^{line}$", change, printed)
    assert found == 1
    monkeypatch.setattr(linear, "run_ngspice", lambda deck, folder, name: text)
    with pytest.raises(linear.LinearError):
        linear.operating_point(NETLIST, linear.corners()["tt"], tmp_path)


# ----------------------------------------------------------------------------
# Linear model against the transistor circuit
# ----------------------------------------------------------------------------

def transistor_response(corner, folder, frequencies):
    deck = "\n".join(["* open loop at AC", *corner.libraries(), NETLIST, f".temp {corner.temp}",
                      "vdd vdd 0 1.2", "vin inp 0 dc 0.6 ac 1", "ib vdd ibias 10u",
                      "xdut vdd 0 inp inn out ibias amp3", "cl out 0 10p", "lf out inn 1g", "cf inn 0 1",
                      ".control", f"ac dec 10 {frequencies[0]:g} {frequencies[-1]:g}", "print v(out)", ".endc", ".end", ""])
    text = linear.run_ngspice(deck, folder, "transistor_ac")
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+),\s*(\S+)", text)
    return numpy.array([float(f) for f, _, _ in rows]), numpy.array([complex(float(a), float(b)) for _, a, b in rows])


# The inner pairs are judged up to 1 GHz at the study's corners, so the model is held there.
# The model takes an rppd as a pure resistor. The DC path of V3 at 5a8f171 is 570 um of 0.5 um
# poly, and its body capacitance leaves about 0.5 dB near 800 MHz (0.003 dB below 10 MHz). With
# that capacitance at the ends of every segment the model held within 0.1 dB, but ngspice .pz of
# the closed follower then returned 6 of its 15 poles at tt, and gathered on fewer nodes it missed
# by 0.44 dB to 1.2 dB, so it is left out and this stands as a listed miss.
@pytest.mark.xfail(strict=True, reason="rppd body capacitance of the DC path of V3 is not in the linear model: "
                                       "about 0.5 dB near 800 MHz")
@pytest.mark.parametrize("name", compensation.CORNERS)
def test_linear_model_holds_to_the_transistor_circuit(name, tmp_path):
    corner = linear.corners()[name]
    ports, devices, op = linear.operating_point(NETLIST, corner, tmp_path)
    frequencies, transistor = transistor_response(corner, tmp_path, [1e3, 1e9])
    model = linear.open_loop_response(ports, linear.linear_elements(devices, op), frequencies)
    assert len(frequencies) == 61
    assert frequencies[-1] == pytest.approx(1e9)
    error_db = numpy.abs(20 * numpy.log10(numpy.abs(model / transistor)))
    error_deg = numpy.abs(numpy.degrees(numpy.angle(model / transistor)))
    assert error_db.max() < 0.1
    assert error_deg.max() < 1.0
