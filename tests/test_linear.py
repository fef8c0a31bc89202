# ============================================================================
# test_linear.py   Linear model, poles and damping study
# ============================================================================
import math
import re
from pathlib import Path

import numpy
import pytest

from segnest import compensation, linear
from segnest.units import UnitError, spice_number

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()


# ----------------------------------------------------------------------------
# Damping and pairs
# ----------------------------------------------------------------------------

def pair(frequency, zeta):
    return complex(-zeta * frequency, frequency * math.sqrt(1 - zeta * zeta))


def test_damping_of_known_poles():
    assert linear.damping(complex(-1, 0)) == pytest.approx(1.0)
    assert linear.damping(complex(0, 5)) == pytest.approx(0.0)
    assert linear.damping(pair(1e8, 0.5)) == pytest.approx(0.5)
    assert linear.damping(complex(1e7, 1e8)) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_damped_pair_in_both_orders(order):
    poles = [pair(2e8, 0.8), pair(3e8, 0.45), complex(-1e6, 0)][::order]
    poles += [p.conjugate() for p in poles]
    frequency, zeta = compensation.least_damped(poles)
    assert frequency == pytest.approx(3e8)
    assert zeta == pytest.approx(0.45)


def test_pairs_above_the_limit_and_real_poles_are_left_out():
    poles = [complex(-1e6, 0), pair(2e9, 0.1), pair(2e9, 0.1).conjugate()]
    assert compensation.least_damped(poles) is None


def test_agreement_is_zero_for_equal_sets_and_large_for_a_dropped_pair():
    poles = [complex(-1e6, 0), pair(3e8, 0.3), pair(3e8, 0.3).conjugate()]
    assert compensation.agreement(poles, poles) == 0.0
    dropped = poles[:1]
    assert compensation.agreement(dropped, poles) == 0.0
    assert compensation.agreement(poles, dropped) > 0.5


# ----------------------------------------------------------------------------
# Nodal poles against a known circuit
# ----------------------------------------------------------------------------

def test_single_rc_pole():
    elements = [("R", "r1", ("OUT", "0"), 1e3), ("G", "g1", ("OUT", "0", "INP", "0"), 1e-3)]
    poles = linear.pz_matrices(["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"], elements, "open")
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (2 * math.pi * 1e3 * 10e-12), rel=1e-9)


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


def test_variant_of_a_missing_device_fails():
    with pytest.raises(linear.LinearError):
        compensation.resized(NETLIST, "m99", w="1u")
    with pytest.raises(linear.LinearError):
        compensation.without(NETLIST, "m99")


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


def test_linear_model_holds_to_the_transistor_circuit(tmp_path):
    corner = linear.corners()["tt"]
    ports, devices, op = linear.operating_point(NETLIST, corner, tmp_path)
    frequencies, transistor = transistor_response(corner, tmp_path, [1e3, 1e8])
    model = linear.open_loop_response(ports, linear.linear_elements(devices, op), frequencies)
    assert len(frequencies) == 51
    error_db = numpy.abs(20 * numpy.log10(numpy.abs(model / transistor)))
    error_deg = numpy.abs(numpy.degrees(numpy.angle(model / transistor)))
    assert error_db.max() < 0.2
    assert error_deg.max() < 2.0
