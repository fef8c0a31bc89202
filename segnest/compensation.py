# ============================================================================
# compensation.py   Inner-loop damping study of amp3
# ============================================================================
"""Poles of the linear model of amp3 and of variants of its compensation,
with .pz in ngspice and the nodal eigenvalues beside them, the ring bench at
the same corners, and a short report."""

import argparse
import dataclasses
import math
import numbers
import re
import sys
import tomllib
from pathlib import Path

import numpy

from segnest import corners as kit_corners
from segnest import linear, montecarlo, provenance, spice
from segnest.progress import Progress, step
from segnest.spice import batch
from segnest.units import UnitError, spice_number

CORNERS     = ("tt", "ss_cold", "ff_hot")
CROSSINGS   = [("ss", "bcs"), ("ff", "wcs"), ("sf", "typ"), ("fs", "typ")]
DAMPING_MIN = 0.5
BELOW_HZ    = 1e9
AGREEMENT   = 1e-3

# Settling targets of the paper's Table 3, 50 ns edges, and the least saturation margin at V3
TS50_MAX_NS   = 93
TS500_MAX_NS  = 297
MARGIN_MIN_MV = 50
SLOW_BELOW_HZ = 3e6

# Figures of the step and margins benches that the settling study reads
LEVELS         = ("lo", "mid", "hi")
MARGIN_FIGURES = tuple(f"{device}_{level}_mv" for level in LEVELS for device in ("m9", "m12"))
STEP_FIGURES   = ("ts50_ns", "ts500_ns", "ts500_r100k_ns", "ts50_r100k_ns", "ts50_fine_ns", "overshoot_pct",
                  "overshoot_r100k_pct")
LOADED_FIGURES = ("ts500_r100k_ns", "ts50_r100k_ns", "overshoot_r100k_pct")

# Resistance on OUT: INN less OUT for OUT at 0.35, 0.6 and 0.85 V, and the step bench's own rnet
OUT_LEVELS    = {"lo": 0.25, "mid": 0.0, "hi": -0.25}
LEVEL_CORNERS = ("tt", "ss_hot")
BENCH_OHM     = 100e3
LOADS         = (10e3, 30e3, 100e3, 300e3, 1e6)

# Ring limits are the sign-off rows, by row name and the ring bench's figure
SIGNOFF      = linear.ROOT / "signoff" / "amp3.toml"
RING_ROWS    = {"ring_v1": "ring_v1_mv", "ring_v2": "ring_v2_mv"}
RING_FIGURES = tuple(RING_ROWS.values())


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

def resized(text, name, **sizes):
    """The netlist with new values for some .param sizes of one device."""
    changed = text
    for key, value in sizes.items():
        changed, found = re.subn(rf"(?m)^(\.param\b.*\b{name}_{key}=)\S+", rf"\g<1>{value}", changed)
        if found != 1:
            raise linear.LinearError(f"variant: no size {name}_{key} to change")
    return changed


def without(text, *names):
    """The netlist with the devices taken out, and their size lines with them."""
    def kept(line):
        return not any(re.match(rf"x{name}\s", line) or re.match(rf"\.param\s+{name}_\w+=", line) for name in names)
    lines = text.splitlines()
    remaining = [line for line in lines if kept(line)]
    if len(remaining) != len(lines) - 2 * len(names):
        raise linear.LinearError(f"variant: not every one of {names} is in the netlist with its sizes")
    return "\n".join(remaining) + "\n"


def size_of(text, name, key):
    """A size of a device in um, from its .param line."""
    match = re.search(rf"(?m)^\.param\b.*\b{name}_{key}=(\S+)", text)
    if not match:
        raise linear.LinearError(f"variant: x{name} has no {key}")
    return spice_number(match[1]) * 1e6


def variants(text):
    """The circuit as drawn, then the ways it was weakened or tried, each with a label."""
    side = size_of(text, "cd", "w")
    length = size_of(text, "rd", "l")
    return [
        ("drawn: mirror in the M10 path, CC from V3 to V1, RD and CD from V3 to ground", text),
        ("CC from a high-impedance V3 straight to V1, no damping branch", without(text, "rd", "cd")),
        ("damping capacitor CD at half its area", resized(text, "cd", w=f"{side / math.sqrt(2):.2f}u", l=f"{side / math.sqrt(2):.2f}u")),
        ("damping resistor RD at half its length", resized(text, "rd", l=f"{length / 2:g}u")),
        ("damping resistor RD at twice its length", resized(text, "rd", l=f"{length * 2:g}u")),
    ]


def longer(text, name, length, finger_um):
    """The device at a new length with its W/L kept, in fingers of at most finger_um."""
    width = size_of(text, name, "w") / size_of(text, name, "l") * length
    return resized(text, name, w=f"{width:g}u", l=f"{length:g}u", ng=str(max(1, math.ceil(width / finger_um))))


def gain_attempts(text):
    """Longer devices at the nodes whose NMOS sets each stage's output conductance."""
    return [
        ("input pair M1, M2 at L = 4 um", longer(longer(text, "m1", 4, 5), "m2", 4, 5)),
        ("output sink M7 at L = 4 um", longer(text, "m7", 4, 4)),
        ("second-stage sink M5 at L = 8 um", longer(text, "m5", 8, 8)),
    ]


# ----------------------------------------------------------------------------
# One circuit at one corner
# ----------------------------------------------------------------------------

def study(text, corner, folder):
    ports, devices, op = linear.operating_point(text, corner, folder)
    elements = linear.linear_elements(devices, op)
    subckt = linear.linear_subckt(ports, elements)
    if "v3" not in op["nodes"]:
        raise linear.LinearError(f"{folder}: the netlist has no node v3")
    result = {"v3": op["nodes"]["v3"], "idd_ua": op["idd"] * 1e6, "devices": devices, "op": op,
              "passives": passives(devices, op)}
    for loop in ("open", "closed"):
        poles = linear.pz_ngspice(subckt, folder, loop)
        second = linear.pz_matrices(ports, elements, loop)
        result[f"{loop}_poles"] = poles
        result[f"{loop}_eigen"] = second
        result[f"{loop}_agreement"] = disagreement(poles, second)
    frequencies = numpy.logspace(0, 10, 1001)
    post = linear.loop_post()
    try:
        result["figures"], result["notes"] = post.margins(list(frequencies),
                                                          list(linear.open_loop_response(ports, elements, frequencies)))
    except post.MeasurementError as error:
        raise linear.LinearError(f"{folder}: loop figures of the linear model: {error}") from None
    return result


def passives(devices, op):
    """Value of each capacitor in F and resistor in ohm, by device name without its x."""
    found = {}
    for device in devices:
        values = op["devices"][device.name]
        if device.model == "cap_cmim":
            found[device.name[1:].upper()] = values["c"]
        elif device.model == "rppd":
            found[device.name[1:].upper()] = values["r"]
    return found


def agreement(first, second):
    """Largest relative distance from each pole under 1 GHz to the nearest of the other list."""
    worst = 0.0
    for pole in [p for p in first if abs(p) < BELOW_HZ]:
        nearest = min((abs(pole - other) for other in second), default=math.inf)
        worst = max(worst, nearest / abs(pole))
    return worst


def disagreement(pz, eigen):
    """Agreement taken both ways, so a pole that either method drops counts."""
    return max(agreement(pz, eigen), agreement(eigen, pz))


def least_damped(poles):
    pairs = linear.complex_pairs(poles, BELOW_HZ)
    return min(pairs, key=lambda pair: pair[1]) if pairs else None


# ----------------------------------------------------------------------------
# Ring bench at a corner
# ----------------------------------------------------------------------------

def ring(netlist, corner, folder):
    text = linear.run_bench("ring", netlist, folder, corner)
    try:
        return spice.figures(text, [*RING_FIGURES, "v3_closed_v"], where=f"{folder}: the ring bench")
    except spice.SpiceError as error:
        raise linear.LinearError(str(error)) from None


def ring_limits(path=SIGNOFF):
    """Greatest ringing in mV of each ring figure, from the max of its [[spec]] row in the sign-off configuration."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise linear.LinearError(f"{path}: {error}") from None
    rows = table.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise linear.LinearError(f"{path}: spec is not a list of [[spec]] tables")

    limits = {}
    for name, figure in RING_ROWS.items():
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1:
            raise linear.LinearError(f"{path}: {len(found)} [[spec]] rows named {name}, expected one")
        row = found[0]
        if row.get("figure") != f"ring.{figure}":
            raise linear.LinearError(f"{path}: spec {name} holds {row.get('figure')!r}, expected 'ring.{figure}'")
        if row.get("unit", "mV") != "mV":
            raise linear.LinearError(f"{path}: spec {name} is in {row['unit']!r}, expected mV")
        value = row.get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise linear.LinearError(f"{path}: spec {name} has no positive finite max ({value!r})")
        limits[figure] = float(value)
    return limits


# ----------------------------------------------------------------------------
# Settling variants
# ----------------------------------------------------------------------------

DC_PATH = tuple(f"rb{number}" for number in range(1, 7))

# Sizes of amp3 before the DC path of V3 (commit 5a8f171 changed them)
EARLIER_PAIR       = {"m0": {"w": "8u", "ng": "2"}, "m1": {"w": "20u", "ng": "4"}, "m2": {"w": "20u", "ng": "4"},
                      "m3": {"w": "4u"}, "m4": {"w": "4u"}}
EARLIER_CAPACITORS = {"cc": {"w": "31.75u", "l": "31.75u"}, "cd": {"w": "28.22u", "l": "28.22u"}}
EARLIER_M9         = {"m9": {"w": "11u"}}


def edited(text, changes):
    """The netlist with new .param sizes for several devices, given as {device: {size: value}}."""
    for name, sizes in changes.items():
        text = resized(text, name, **sizes)
    return text


def settling_variants(text):
    """The drawn circuit and the three circuits it is compared with, each with a label."""
    earlier = {**EARLIER_PAIR, **EARLIER_CAPACITORS, **EARLIER_M9}
    bare = without(text, *DC_PATH)
    return [
        ("drawn", text),
        ("sizing before the DC path: no RB1 to RB6, CC 31.75 um and CD 28.22 um square, M0 8 um in 2 fingers, "
         "M1 and M2 20 um in 4, M3 and M4 4 um, M9 11.0 um", edited(bare, earlier)),
        ("DC path with the input pair at 10 uA: drawn, with M0 and M1 to M4 of variant 1", edited(text, EARLIER_PAIR)),
        ("wider input pair without the DC path: drawn, with no RB1 to RB6 and the CC and CD of variant 1",
         edited(bare, EARLIER_CAPACITORS)),
    ]


def areas(text):
    """Drawn area in um2 of the compensation devices and of the DC path, from the w and l of each passive."""
    _, devices = linear.parse_subckt(text)
    found = {"compensation": 0.0, "dc_path": 0.0}
    for device in devices:
        if device.model not in ("cap_cmim", "rppd"):
            continue
        try:
            area = spice_number(device.params["w"]) * spice_number(device.params["l"]) * 1e12
        except (KeyError, UnitError) as error:
            raise linear.LinearError(f"{device.name}: no drawn size to take its area from ({error})") from None
        found["dc_path" if device.name[1:] in DC_PATH else "compensation"] += area
    return found


# ----------------------------------------------------------------------------
# Doublet
# ----------------------------------------------------------------------------

def _slowest(conductance, capacitance, drive, out):
    """Slowest pole under SLOW_BELOW_HZ of a driven network, in Hz, and its share of the step response at out.

    The share is the pole's term of the step response at t = 0 over the final
    value, so a negative share is a tail that creeps up to the final value."""
    def response(s):
        return numpy.linalg.solve(conductance + s * capacitance, drive)[out]

    poles = [pole for pole in linear._generalised(-conductance, capacitance) if abs(pole) < 2 * math.pi * SLOW_BELOW_HZ]
    if not poles:
        raise linear.LinearError(f"the closed loop has no pole under {SLOW_BELOW_HZ / 1e6:g} MHz, so it has no slow tail")
    pole = min(poles, key=abs)
    offset = 1e-7 * abs(pole)
    share = (offset * response(pole + offset) / pole / response(0)).real
    return abs(pole) / (2 * math.pi), share


def _held(conductance, capacitance, rows):
    """The matrices with each of rows replaced by that node's own voltage, for a source or a constraint."""
    for row in rows:
        conductance[row, :], capacitance[row, :] = 0, 0
        conductance[row, row] = 1


def slow_pole(elements, beta):
    """Slowest closed-loop pole with INN = beta OUT, in Hz, and its share of the step response."""
    conductance, capacitance, index = linear.nodal_matrices(elements, {"0", "VDD", "VSS"})
    drive = numpy.zeros(len(index))
    _held(conductance, capacitance, (index["INP"], index["INN"]))
    conductance[index["INN"], index["OUT"]] = -beta
    drive[index["INP"]] = 1
    return _slowest(conductance, capacitance, drive, index["OUT"])


def _loaded(elements, resistance):
    """Matrices of the gain -1 stage with two resistors of the given ohms, INP held and STEP_IN driven."""
    network = [*elements, ("R", "rin", ("STEP_IN", "INN"), resistance), ("R", "rfb", ("INN", "OUT"), resistance)]
    conductance, capacitance, index = linear.nodal_matrices(network, {"0", "VDD", "VSS"})
    drive = numpy.zeros(len(index))
    _held(conductance, capacitance, (index["INP"], index["STEP_IN"]))
    drive[index["STEP_IN"]] = 1
    return conductance, capacitance, drive, index["OUT"]


def loaded_slow_pole(elements, resistance):
    """Slowest closed-loop pole of the gain -1 stage with two resistors of the given ohms, and its share."""
    return _slowest(*_loaded(elements, resistance))


def loaded_pair(elements, resistance):
    """Lowest complex pole pair under 1 GHz of the gain -1 stage with two resistors, as (Hz, zeta), or None."""
    conductance, capacitance, _, _ = _loaded(elements, resistance)
    poles = [root / (2 * math.pi) for root in linear._generalised(-conductance, capacitance)]
    pairs = linear.complex_pairs(poles, BELOW_HZ)
    return pairs[0] if pairs else None


def inner_resistance(elements):
    """R3 at DC: the resistance into V3 with V2 and INN held, so the DC path and its feedback through pb count."""
    conductance, _, index = linear.nodal_matrices(elements, {"0", "VDD", "VSS", "INP", "INN", "v2"})
    if "v3" not in index:
        raise linear.LinearError("the linear model has no node v3")
    drive = numpy.zeros(len(index))
    drive[index["v3"]] = 1.0
    try:
        value = numpy.linalg.solve(conductance, drive)[index["v3"]]
    except numpy.linalg.LinAlgError:
        raise linear.LinearError("the linear model is singular at DC, so V3 or another node has no DC path "
                                 "and R3 is not defined") from None
    if not math.isfinite(value) or value <= 0:
        raise linear.LinearError(f"R3 of the linear model is {value:g} ohm, not a resistance")
    return float(value)


def _doublet(devices, op):
    values = op["devices"]
    elements = linear.linear_elements(devices, op)
    output = 1 / (values["xm7"]["gds"] + values["xm8"]["gds"])
    inner = inner_resistance(elements)
    total = values["xcc"]["c"] + values["xcd"]["c"]
    return elements, {"pole_hz": 1 / (2 * math.pi * output * linear.CL_F), "zero_hz": 1 / (2 * math.pi * inner * total),
                      "r3": inner, "ro": output, "total_pf": total * 1e12}


def doublet(result):
    """Output pole 1/(RO CL), zero 1/(R3 (CC + CD)) and the slow closed-loop pole of one study."""
    elements, found = _doublet(result["devices"], result["op"])
    return {**found, "follower": slow_pole(elements, 1.0), "inverting": slow_pole(elements, 0.5)}


# ----------------------------------------------------------------------------
# Settling targets
# ----------------------------------------------------------------------------

def extreme(rows, names, greatest=True):
    """(value, row, name) of the greatest or least of the named figures over rows, given as {row: {name: value}}.

    The first row and name in order win a tie. A missing figure, or one that is not a finite number, fails."""
    found = []
    for where, figures in rows.items():
        for name in names:
            if not isinstance(figures, dict) or name not in figures:
                raise linear.LinearError(f"{where}: no {name}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise linear.LinearError(f"{where}: {name} is {value!r}, not a finite number")
            found.append((float(value), where, name))
    if not found:
        raise linear.LinearError(f"no {' or '.join(names)} to take the {'greatest' if greatest else 'least'} of")
    return (max if greatest else min)(found, key=lambda item: item[0])


def targets(steps, margins):
    """Each settling target of one circuit as (worst value, where, figure, met).

    steps maps each corner to its step figures, and margins each corner or
    mismatch sample to its margins figures."""
    found = {}
    for key, rows, names, greatest, limit in (("ts50", steps, ("ts50_ns",), True, TS50_MAX_NS),
                                              ("ts500", steps, ("ts500_ns",), True, TS500_MAX_NS),
                                              ("margin", margins, MARGIN_FIGURES, False, MARGIN_MIN_MV)):
        value, where, name = extreme(rows, names, greatest)
        found[key] = (value, where, name, value <= limit if greatest else value >= limit)
    return found


def worst_corner(rows, figure):
    """The corner of the greatest value of a figure, the first one on a tie."""
    return extreme(rows, (figure,))[1]


# ----------------------------------------------------------------------------
# One settling variant at every corner
# ----------------------------------------------------------------------------

def settling_run(text, folder, studies=None, jobs_at_once=2, progress=None, label="settling"):
    """Linear model, step and margins benches of one circuit at the seven corners, and its mismatch samples at tt."""
    corners = linear.corners()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "amp3.spice"
    netlist.write_text(text)

    def linearised(name):
        found = study(text, corners[name], folder / "linear" / name)
        step(progress, f"{label}: linear model at {name}")
        return found

    if not studies:
        studies = dict(zip(corners, batch.in_pool(linearised, list(corners), jobs_at_once)))
    found = {name: {"study": studies[name], **doublet(studies[name])} for name in corners}

    def finished(done, total, result):
        step(progress, f"{label}: {result.job.bench.name} bench at {result.job.corner.name}")

    def sampled(done, total, sample):
        step(progress, f"{label}: margins bench of mismatch sample {sample.index}")

    jobs = [batch.Job(bench, netlist, "amp3", corner, (batch.Candidate(bench.name),), folder / bench.name / name)
            for bench in (batch.STEP, batch.MARGINS) for name, corner in corners.items()]
    try:
        for result in batch.run_all(jobs, jobs_at_once, progress=finished):
            row = found[result.job.corner.name]
            row[result.job.bench.name] = result.figures[result.job.bench.name]
            if result.job.bench is batch.STEP:
                row["swing"] = transient_v3(Path(result.job.folder) / "step")
        samples = montecarlo.run_samples(netlist, "amp3", montecarlo.SAMPLES, folder / "mismatch", jobs_at_once,
                                         sampled, bench=batch.MARGINS)
    except spice.SpiceError as error:
        raise linear.LinearError(str(error)) from None
    return {"corners": found, "samples": samples, "areas": areas(text)}


def transient_v3(folder):
    """Least and greatest V3 of the inverting stage over the whole step run in folder."""
    post = linear.bench_script("step_post")
    try:
        rows = post.read_table(Path(folder) / post.V3_RUN, post.V3_HEADER)
    except post.MeasurementError as error:
        raise linear.LinearError(f"{folder}: {error}") from None
    values = [row[1] for row in rows]
    return min(values), max(values)


# ----------------------------------------------------------------------------
# Resistance on OUT
# ----------------------------------------------------------------------------

def output_level(devices, op, load=BENCH_OHM):
    """R3, RO and the output pole with and without a load to a virtual ground, at one operating point."""
    elements, found = _doublet(devices, op)
    values = op["devices"]
    return {**found, "out": op["nodes"]["out"], "v3": op["nodes"]["v3"], "ratio": found["r3"] / found["ro"],
            "gds78": values["xm7"]["gds"] + values["xm8"]["gds"], "gds12": values["xm12"]["gds"],
            "loaded_hz": (1 / found["ro"] + 1 / load) / (2 * math.pi * linear.CL_F),
            "inverting": slow_pole(elements, 0.5), "loaded": loaded_slow_pole(elements, load)}


def output_levels(text, folder, jobs_at_once=2, progress=None):
    """output_level at each OUT level of OUT_LEVELS and each corner of LEVEL_CORNERS, by (corner, level)."""
    corners = linear.corners()
    items = [(name, level) for name in LEVEL_CORNERS for level in OUT_LEVELS]

    def measured(item):
        name, level = item
        _, devices, op = linear.operating_point(text, corners[name], Path(folder) / name / level,
                                                offset=OUT_LEVELS[level])
        found = output_level(devices, op)
        step(progress, f"linear model with OUT {level} at {name}")
        return found

    return dict(zip(items, batch.in_pool(measured, items, jobs_at_once)))


def load_bench(folder, resistance):
    """A copy of the step bench in folder with its two feedback resistors at resistance ohm."""
    source = batch.STEP.path.read_text()

    # The value is written as a plain number, because 1M in SPICE is a milliohm.
    changed, found = re.subn(r"(?m)^\.param rnet=\S+[ \t]*$", f".param rnet={resistance:.6g}", source)
    if found != 1:
        raise linear.LinearError(f"{batch.STEP.path.name}: {found} .param rnet lines, expected one")
    path = Path(folder) / f"step_rnet_{resistance:.0f}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(changed)
    return dataclasses.replace(batch.STEP, deck=path)


def load_settling(netlist, folder, names, jobs_at_once=2, progress=None, loads=LOADS):
    """Step figures of the drawn circuit at each resistance of loads and each named corner, by (ohm, corner)."""
    corners = linear.corners()
    folder = Path(folder)
    keys = [(resistance, name) for resistance in loads for name in names]
    benches = {resistance: load_bench(folder, resistance) for resistance in loads}
    jobs = [batch.Job(benches[resistance], Path(netlist), "amp3", corners[name], (batch.Candidate("step"),),
                      folder / f"rnet_{resistance:.0f}" / name) for resistance, name in keys]

    def finished(done, total, result):
        step(progress, f"step bench of {result.job.bench.deck.stem} at {result.job.corner.name}")

    try:
        results = batch.run_all(jobs, jobs_at_once, progress=finished)
    except spice.SpiceError as error:
        raise linear.LinearError(str(error)) from None
    return {key: result.figures["step"] for key, result in zip(keys, results)}


def copied(loads, steps):
    """An error unless the copy of the step bench at the bench's own resistance gives the bench's figures."""
    for (resistance, name), figures in loads.items():
        if resistance != BENCH_OHM:
            continue
        for figure in LOADED_FIGURES:
            if not math.isclose(figures[figure], steps[name][figure], rel_tol=1e-3, abs_tol=1e-3):
                raise linear.LinearError(f"the copy of the step bench at {resistance / 1e3:g} kohm gives {figure} "
                                         f"{figures[figure]:g} at {name}, the bench itself {steps[name][figure]:g}")


# ----------------------------------------------------------------------------
# Report of the settling and load studies
# ----------------------------------------------------------------------------

def spread(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f} to {high:.{digits}f}"


def moved(before, after, up="rises", down="falls"):
    return up if after > before else down


def percent(value):
    return f"{value * 100:+.2f}"


def joined(items):
    """Items as a list in a sentence: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def signed_spread(values, digits):
    return f"{min(values) * 100:+.{digits}f} % to {max(values) * 100:+.{digits}f} %"


def ohms(value):
    return f"{value / 1e6:g} Mohm" if value >= 1e6 else f"{value / 1e3:g} kohm"


def table(*headings):
    """Heading and rule lines of a markdown table."""
    return ["| " + " | ".join(headings) + " |", "|" + "|".join("-" * (len(heading) + 2) for heading in headings) + "|"]


def summary(label, found):
    """Worst figures of one settling variant, for its rows and the text."""
    rows = found["corners"]
    steps = {name: row["step"] for name, row in rows.items()}
    margins = {name: row["margins"] for name, row in rows.items()}
    sampled = {f"seed {sample.seed}": sample.figures for sample in found["samples"]}
    zetas = [pair[1] for row in rows.values() if (pair := judged(row["study"])["open_pair"])]
    loops = {name: row["study"]["figures"] for name, row in rows.items()}
    levels = {}
    for level in LEVELS:
        values = [extreme({where: figures}, (f"v3_{level}_v",))[0] for where, figures in sampled.items()]
        levels[level] = montecarlo.statistics(values)
    return {"label": label, "rows": rows, "steps": steps, "targets": targets(steps, {**margins, **sampled}),
            "m9": extreme(margins, [name for name in MARGIN_FIGURES if name.startswith("m9_")], False),
            "m12": extreme(margins, [name for name in MARGIN_FIGURES if name.startswith("m12_")], False),
            "sampled": extreme(sampled, MARGIN_FIGURES, False), "levels": levels,
            "seeds": [sample.seed for sample in found["samples"]],
            "damping": min(zetas, default=1.0),
            "loop": {key: extreme(loops, (key,), False)[0] for key in ("a0_db", "ugf_mhz", "pm_deg", "gm_db")},
            "supply": max(row["study"]["idd_ua"] for row in rows.values()),
            "total_pf": rows["tt"]["total_pf"], "areas": found["areas"]}


def target_text(key, value, where, name):
    if key == "margin":
        return f"a least margin of {value:.0f} mV ({name} at {where})"
    return f"{key} of {value:.1f} ns at {where}"


def verdict_text(number, found):
    """One sentence on the targets that a variant meets and misses, from its figures."""
    met = [key for key, (*_, passed) in found.items() if passed]
    missed = [key for key in found if key not in met]
    shown = {key: target_text(key, *found[key][:3]) for key in found}
    def listed(keys):
        return joined(shown[key] for key in keys)

    if not missed:
        return f"Variant {number} meets every target, with {listed(met)}."
    if not met:
        return f"Variant {number} misses every target, with {listed(missed)}."
    return (f"Variant {number} meets the {' and '.join(met)} target{'s' if len(met) > 1 else ''} with {listed(met)}, "
            f"and misses {' and '.join(missed)} with {listed(missed)}.")


def settling_lines(rows):
    """Section 8 of the report, from the summaries of the settling variants."""
    drawn, before, narrow, bare = rows
    seeds = drawn["seeds"]
    lines = ["## 8. V3 level and settling", "", "### 8.1 Circuits and targets", "",
             "Each circuit below was built from the drawn netlist by text edits. Each was run on the linear model, on the "
             "step bench and on the margins bench at the seven corners, and on the margins bench over "
             f"{len(seeds)} mismatch samples at tt (seeds {seeds[0]} to {seeds[-1]}, one parse each).", "",
             "| variant | circuit |", "|---------|---------|",
             *[f"| {number} | {row['label']} |" for number, row in enumerate(rows)], "",
             f"The targets are the settling times of the paper's Table 3 at the seven corners (ts50 at most {TS50_MAX_NS} ns "
             f"in the follower, ts500 at most {TS500_MAX_NS} ns in the capacitive gain -1 stage), and VDS less VDSAT of M9 "
             f"and M12 of at least {MARGIN_MIN_MV} mV with OUT at 0.35, 0.6 and 0.85 V in the margins bench, at the seven "
             "corners and over the mismatch samples.", "", "### 8.2 Result", "",
             " ".join(verdict_text(number, row["targets"]) for number, row in enumerate(rows)), ""]

    # The loaded step is not a target, but is set beside the same limit
    loaded = [(number, *extreme(row["steps"], ("ts500_r100k_ns",))[:2]) for number, row in enumerate(rows)]
    within = [f"{number} ({value:.1f} ns at {where})" for number, value, where in loaded if value <= TS500_MAX_NS]
    beyond = [f"{number} ({value:.1f} ns at {where})" for number, value, where in loaded if value > TS500_MAX_NS]

    def variants_text(items):
        return f"variant{'s' if len(items) > 1 else ''} {joined(items)}"

    held = (f"it is within the limit in {variants_text(within)}" if within else "") \
        + (", and " if within and beyond else "") + (f"it is over the limit in {variants_text(beyond)}" if beyond else "")
    lines += [f"The loaded 500 mV step (ts500_r100k) is not one of these targets. Against the same {TS500_MAX_NS} ns, "
              f"{held}.", ""]

    # Explanation from the figures of the four variants
    worst = drawn["targets"]["ts500"][1]
    zeros = [abs(narrow["rows"][name]["zero_hz"] / row["zero_hz"] - 1) for name, row in drawn["rows"].items()]
    lines += [f"The wider input pair {moved(narrow['loop']['ugf_mhz'], drawn['loop']['ugf_mhz'], 'raises', 'lowers')} "
              f"the least UGF over the corners from {narrow['loop']['ugf_mhz']:.1f} MHz in variant 2 to "
              f"{drawn['loop']['ugf_mhz']:.1f} MHz in variant 0, with zeros within {max(zeros) * 100:.2f} % of each other, "
              "and the greatest ts500 "
              f"{moved(narrow['targets']['ts500'][0], drawn['targets']['ts500'][0])} from "
              f"{narrow['targets']['ts500'][0]:.1f} ns to {drawn['targets']['ts500'][0]:.1f} ns. At {worst}, the slow "
              f"pole's share of the gain -1 step is {percent(narrow['rows'][worst]['inverting'][1])} % in variant 2 and "
              f"{percent(drawn['rows'][worst]['inverting'][1])} % in variant 0. "
              f"The DC path holds the sigma of V3 over the samples at OUT 0.35 V to {drawn['levels']['lo'][1] * 1e3:.1f} mV, "
              f"against {bare['levels']['lo'][1] * 1e3:.1f} mV in variant 3 and {before['levels']['lo'][1] * 1e3:.1f} mV in "
              f"variant 1 without it, so the least margin over the samples is {drawn['sampled'][0]:.0f} mV against "
              f"{bare['sampled'][0]:.0f} mV and {before['sampled'][0]:.0f} mV.", ""]

    lines += ["### 8.3 Doublet", "",
              "The slow tail of the step response is the doublet of the zero 1/(R3 (CC + CD)) against the output pole "
              "1/(RO CL), with RO = 1/(gds7 + gds8). R3 is the resistance into V3 of the linear model at DC with V2 and "
              "INN held, so it counts the DC path and the feedback of its current through pb onto M9. The tail is the "
              "slow closed-loop pole's share of the step response, in the follower and in the gain -1 stage. The table "
              "below gives the doublet of each variant at each corner, linearised in the follower.", "",
              *table("variant", "corner", "output pole (MHz)", "R3 (kohm)", "zero (MHz)", "slow pole (MHz)",
                     "tail, follower (%)", "tail, gain -1 (%)")]
    for number, row in enumerate(rows):
        for name, values in row["rows"].items():
            lines.append(f"| {number} | {name} | {values['pole_hz'] / 1e6:.3f} | {values['r3'] / 1e3:.1f} "
                         f"| {values['zero_hz'] / 1e6:.3f} | {values['follower'][0] / 1e6:.3f} "
                         f"| {percent(values['follower'][1])} | {percent(values['inverting'][1])} |")

    lines += ["", "### 8.4 Summary", "",
              "The following table gives the least and the greatest step figure of each variant over the seven corners. "
              "The r100k figures are those of the gain -1 stages with two 100 kohm on OUT.", "",
              *table("variant", "ts50 (ns)", "ts500 (ns)", "ts500_r100k (ns)", "ts50_r100k (ns)", "ts50_fine (ns)",
                     "overshoot (%)", "overshoot_r100k (%)")]
    for number, row in enumerate(rows):
        cells = [spread([figures[name] for figures in row["steps"].values()], 0 if name == "ts50_fine_ns" else 1)
                 for name in STEP_FIGURES]
        lines.append(f"| {number} | {' | '.join(cells)} |")

    lines += ["", "The V3 levels and saturation margins of each variant are given below. The least margins of M9 and M12 "
              "are taken over the three OUT levels and the seven corners. The mean and sigma (n - 1) of V3 at each OUT level "
              "and the least margin of either device are taken over the mismatch samples, with the seed of that sample.", "",
              *table("variant", "least M9 margin (mV)", "least M12 margin (mV)", "V3 at OUT 0.35 V (V, sigma mV)",
                     "V3 at OUT 0.6 V (V, sigma mV)", "V3 at OUT 0.85 V (V, sigma mV)", "least margin, samples (mV)",
                     "figure and seed")]
    for number, row in enumerate(rows):
        value, where, name = row["sampled"]
        lines.append(f"| {number} | {row['m9'][0]:.0f} | {row['m12'][0]:.0f} | "
                     + " | ".join(f"{row['levels'][level][0]:.3f}, {row['levels'][level][1] * 1e3:.1f}" for level in LEVELS)
                     + f" | {value:.0f} | {name}, {where} |")

    lines += ["", "The loop figures below are the least over the seven corners of the linear model, and the supply current "
              "the greatest. The areas are taken from the drawn w and l of CC, RD and CD, and of RB1 to RB6.", "",
              *table("variant", "least damping", "A0 (dB)", "UGF (MHz)", "PM (deg)", "GM (dB)", "supply (uA)",
                     "CC + CD at tt (pF)", "CC, RD, CD (um2)", "RB1 to RB6 (um2)")]
    for number, row in enumerate(rows):
        loop = row["loop"]
        lines.append(f"| {number} | {row['damping']:.2f} | {loop['a0_db']:.1f} | {loop['ugf_mhz']:.1f} | {loop['pm_deg']:.1f} "
                     f"| {loop['gm_db']:.1f} | {row['supply']:.1f} | {row['total_pf']:.2f} "
                     f"| {row['areas']['compensation']:.0f} | {row['areas']['dc_path']:.0f} |")

    # V3 through the capacitive step against its settled levels
    outside = []
    for number, row in enumerate(rows):
        for name, values in row["rows"].items():
            settled = [values["margins"][f"v3_{level}_v"] for level in LEVELS]
            low, high = values["swing"]
            if low < min(settled) - 0.01 or high > max(settled) + 0.01:
                outside.append(f"variant {number} at {name}")
    lines += ["", "### 8.5 Each corner", "",
              "The step figures of every variant at each corner are given in the following table, with the range of V3 "
              "over the run of the capacitive stage. "
              + ("V3 stays within 10 mV of the range of its levels in the margins bench in every run."
                 if not outside else
                 f"V3 leaves the range of its levels in the margins bench by more than 10 mV in {joined(outside)}."),
              "",
              *table("variant", "corner", "ts50 (ns)", "ts500 (ns)", "ts500_r100k (ns)", "ts50_r100k (ns)",
                     "ts50_fine (ns)", "overshoot (%)", "overshoot_r100k (%)", "V3 in the step (V)")]
    for number, row in enumerate(rows):
        for name, values in row["rows"].items():
            figures = values["step"]
            lines.append(f"| {number} | {name} | {figures['ts50_ns']:.1f} | {figures['ts500_ns']:.1f} "
                         f"| {figures['ts500_r100k_ns']:.1f} | {figures['ts50_r100k_ns']:.1f} | {figures['ts50_fine_ns']:.0f} "
                         f"| {figures['overshoot_pct']:.2f} | {figures['overshoot_r100k_pct']:.2f} | {spread(values['swing'], 3)} |")

    lines += ["", "The margins bench gives V3 and VDS less VDSAT of M9 and M12 with OUT at 0.35 V (lo), 0.6 V (mid) and "
              "0.85 V (hi), in the following table.", "",
              *table("variant", "corner", "V3 lo (V)", "V3 mid (V)", "V3 hi (V)", "M9 lo (mV)", "M9 mid (mV)",
                     "M9 hi (mV)", "M12 lo (mV)", "M12 mid (mV)", "M12 hi (mV)")]
    for number, row in enumerate(rows):
        for name, values in row["rows"].items():
            figures = values["margins"]
            lines.append(f"| {number} | {name} | "
                         + " | ".join(f"{figures[f'v3_{level}_v']:.3f}" for level in LEVELS) + " | "
                         + " | ".join(f"{figures[f'{device}_{level}_mv']:.0f}" for device in ("m9", "m12") for level in LEVELS)
                         + " |")
    lines.append("")
    return lines


def load_lines(levels, loads, pairs, names, rows):
    """Section 9 of the report: R3 and RO at three output levels, and settling against the resistance on OUT."""
    drawn, before, narrow, bare = rows
    shift = 1 / (2 * math.pi * BENCH_OHM * linear.CL_F)
    level_out = {"lo": 0.35, "mid": 0.6, "hi": 0.85}
    lines = ["## 9. Resistance on OUT", "", "### 9.1 Output conductance and R3", "",
             "The drawn circuit was linearised in the follower with INN driven from OUT through a DC source, so the loop "
             "holds OUT at 0.35, 0.6 and 0.85 V. The output pole is given alone and with 100 kohm from OUT to a virtual "
             "ground, as in the loaded gain -1 stages, and the tails are the slow pole's share of the gain -1 step with "
             "an ideal feedback factor of one half and with the two 100 kohm resistors.", "",
             *table("corner", "OUT (V)", "V3 (V)", "R3 (kohm)", "RO (kohm)", "R3/RO", "gds7 + gds8 (uS)", "gds12 (uS)",
                    "zero (MHz)", "output pole (MHz)", f"with {ohms(BENCH_OHM)} (MHz)", "tail, gain -1 (%)",
                    f"tail, {ohms(BENCH_OHM)} (%)")]
    for (name, level), values in levels.items():
        lines.append(f"| {name} | {values['out']:.3f} | {values['v3']:.3f} | {values['r3'] / 1e3:.1f} | {values['ro'] / 1e3:.1f} "
                     f"| {values['ratio']:.2f} | {values['gds78'] * 1e6:.1f} | {values['gds12'] * 1e6:.2f} "
                     f"| {values['zero_hz'] / 1e6:.3f} | {values['pole_hz'] / 1e6:.3f} | {values['loaded_hz'] / 1e6:.3f} "
                     f"| {percent(values['inverting'][1])} | {percent(values['loaded'][1])} |")

    lines += ["", "### 9.2 Settling against the resistance on OUT", "",
              "The loaded stages of the step bench were run on the drawn circuit with both resistors at each value below, "
              f"at {' and '.join(names)}. "
              + (f"The corner {names[-1]} is that of the greatest ts500_r100k of the drawn circuit in Section 8."
                 if len(names) > 1 else "The corner tt is also that of the greatest ts500_r100k of the drawn circuit in Section 8."),
              "",
              "The table gives the 1 % settling of the 500 mV and 50 mV steps, the greater overshoot of the two stages, and "
              "the lowest complex pole pair of the loaded stage's linear model in the follower's operating point. The shift "
              "is 1/(2 pi R CL), the rise of the output pole that the resistance alone gives.", "",
              *table("R (kohm)", "shift (MHz)", *[heading for name in names for heading in
                                                   (f"ts500, {name} (ns)", f"ts50, {name} (ns)", f"overshoot, {name} (%)",
                                                    f"lowest pair, {name}")])]
    for resistance in dict.fromkeys(resistance for resistance, _ in loads):
        cells = []
        for name in names:
            figures = loads[resistance, name]
            cells += [f"{figures['ts500_r100k_ns']:.1f}", f"{figures['ts50_r100k_ns']:.1f}",
                      f"{figures['overshoot_r100k_pct']:.2f}", pair_text_fine(pairs[resistance, name])]
        lines.append(f"| {resistance / 1e3:g} | {1 / (2 * math.pi * resistance * linear.CL_F) / 1e6:.3f} | {' | '.join(cells)} |")

    # Discussion from the figures of both tables
    detuned = [values["pole_hz"] / values["zero_hz"] - 1 for values in levels.values()]
    loaded = [values["loaded_hz"] / values["zero_hz"] - 1 for values in levels.values()]
    tails = [values["inverting"][1] for values in levels.values()]
    loaded_tails = [values["loaded"][1] for values in levels.values()]
    ratios = {key: values["ratio"] for key, values in levels.items()}
    low, high = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
    first, last = min(resistance for resistance, _ in loads), max(resistance for resistance, _ in loads)
    typical = {resistance: figures for (resistance, name), figures in loads.items() if name == names[0]}
    fastest = min(typical, key=lambda resistance: typical[resistance]["ts500_r100k_ns"])
    first_shift, last_shift = (1 / (2 * math.pi * resistance * linear.CL_F) for resistance in (first, last))
    zero = drawn["rows"][names[0]]["zero_hz"]
    lines += ["", "### 9.3 Discussion", "",
              f"The load adds 1/R to the output conductance, so 100 kohm moves the output pole up by 1/(2 pi R CL) = "
              f"{shift / 1e6:.3f} MHz whatever RO is, while the zero cannot see it. Over the levels of Section 9.1 the output "
              f"pole less the zero, over the zero, is {signed_spread(detuned, 0)} without the load and "
              f"{signed_spread(loaded, 0)} with it. The slow pole's share of the gain -1 step is {signed_spread(tails, 2)} "
              f"with the ideal feedback factor and {signed_spread(loaded_tails, 2)} with the two resistors. "
              f"R3/RO runs from {ratios[low]:.2f} at {low[0]} with OUT at {level_out[low[1]]:g} V to {ratios[high]:.2f} at "
              f"{high[0]} with OUT at {level_out[high[1]]:g} V, because gds7, gds8 and gds12 move with their drain voltages "
              f"(gds7 + gds8 from {spread([v['gds78'] * 1e6 for v in levels.values()], 1)} uS, gds12 from "
              f"{spread([v['gds12'] * 1e6 for v in levels.values()], 2)} uS).", "",
              "What removes the dependence is a loop bandwidth well above the doublet, because a zero that followed the load "
              "would need the block to sense its own output conductance. The greatest ts500_r100k over the corners is "
              f"{extreme(drawn['steps'], ('ts500_r100k_ns',))[0]:.1f} ns in variant 0 against "
              f"{extreme(narrow['steps'], ('ts500_r100k_ns',))[0]:.1f} ns in variant 2 (least UGF {drawn['loop']['ugf_mhz']:.1f} "
              f"and {narrow['loop']['ugf_mhz']:.1f} MHz), and {extreme(bare['steps'], ('ts500_r100k_ns',))[0]:.1f} ns in "
              f"variant 3 against {extreme(before['steps'], ('ts500_r100k_ns',))[0]:.1f} ns in variant 1 (least UGF "
              f"{bare['loop']['ugf_mhz']:.1f} and {before['loop']['ugf_mhz']:.1f} MHz).", "",
              f"At {names[0]} the loaded 500 mV step settles fastest with {ohms(fastest)} "
              f"({typical[fastest]['ts500_r100k_ns']:.1f} ns). At {ohms(first)} the shift of {first_shift / 1e6:.2f} MHz "
              f"is {first_shift / zero:.1f} times the zero of {zero / 1e6:.3f} MHz, and ts500 reaches "
              f"{typical[first]['ts500_r100k_ns']:.1f} ns. At {ohms(last)} the shift is {last_shift / 1e6:.3f} MHz, "
              f"but the lowest complex pair of the loaded stage falls from {pair_text_fine(pairs[first, names[0]])} at "
              f"{ohms(first)} to {pair_text_fine(pairs[last, names[0]])}, so the overshoot reaches "
              f"{typical[last]['overshoot_r100k_pct']:.1f} % and ts500 {typical[last]['ts500_r100k_ns']:.1f} ns.", ""]
    return lines


def pair_text_fine(pair):
    return "none" if pair is None else f"{pair[0] / 1e6:.2f} MHz with zeta {pair[1]:.2f}"


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def _number(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{value!r} is not a number")
    return float(value)


def _damping_misses(figures):
    pair = figures["open_pair"]
    if pair is None:
        return []
    frequency, zeta = (_number(value) for value in pair)
    if zeta >= DAMPING_MIN:
        return []
    return [f"open-loop pair at {frequency / 1e6:.0f} MHz damped at {zeta:.4g}, under {DAMPING_MIN:g}"]


def _stability_misses(figures):
    poles = [complex(pole) for pole in figures["closed_poles"]]
    if not poles:
        return ["no closed-loop poles"]
    right = [pole for pole in poles if not pole.real < 0]
    if not right:
        return []
    worst = max(right, key=lambda pole: (math.isnan(pole.real), pole.real))
    return [f"closed loop unstable, pole at {worst.real / 1e6:.3g} MHz {worst.imag / 1e6:+.3g}j MHz"]


def _agreement_misses(figures):
    value = _number(figures["agreement"])
    if value < AGREEMENT:
        return []
    return [f".pz and the eigenvalues differ by {value:.1e}, not under {AGREEMENT:g}"]


def _ring_misses(figures, ring_max):
    found = []
    for figure in RING_FIGURES:
        if figure not in ring_max:
            found.append(f"no limit for {figure}")
            continue
        value, limit = _number(figures[figure]), _number(ring_max[figure])
        if not value <= limit:
            found.append(f"{figure} {value:.4g} mV, over {limit:g} mV")
    return found


def verdict(figures, ring_max):
    """Pass or fail of the drawn circuit, with one reason per miss.

    figures maps each corner to its least damped open-loop pair (Hz, zeta) or
    None, its closed-loop poles, the disagreement of .pz with the eigenvalues
    and the ring figures in mV. Every corner of CORNERS must be there, and a
    figure that is missing or not a number is a miss."""
    reasons = []
    for name in dict.fromkeys([*CORNERS, *figures]):
        if name not in figures:
            reasons.append(f"{name}: not run")
            continue
        checks = [_damping_misses, _stability_misses, _agreement_misses, lambda found: _ring_misses(found, ring_max)]
        for check in checks:
            try:
                reasons += [f"{name}: {reason}" for reason in check(figures[name])]
            except (KeyError, TypeError, ValueError) as error:
                reasons.append(f"{name}: unreadable figures ({type(error).__name__}: {error})")
    return not reasons, reasons


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def pole_text(poles):
    shown = sorted((p for p in poles if abs(p) < BELOW_HZ and p.imag >= 0), key=abs)
    return ", ".join(f"{abs(p) / 1e6:.3g} MHz" + (f" (zeta {linear.damping(p):.2f})" if p.imag > 0 else "") for p in shown)


def pair_text(pair):
    return "none" if pair is None else f"{pair[0] / 1e6:.0f} MHz, zeta {pair[1]:.2f}"


def judged(result):
    """Least damped pairs and stability of one study, from .pz where it agrees with the eigenvalues."""
    agreed = max(result["open_agreement"], result["closed_agreement"]) < AGREEMENT
    source = "poles" if agreed else "eigen"
    return {"agreed": agreed,
            "open_pair": least_damped(result[f"open_{source}"]),
            "closed_pair": least_damped(result[f"closed_{source}"]),
            "closed_poles": result[f"closed_{source}"],
            "unstable": any(not p.real < 0 for p in result[f"closed_{source}"])}


def run(text, folder, jobs_at_once=2):
    """Every study and ring run of the report, the drawn circuit once per corner."""
    corners = linear.corners()
    absent = [name for name in CORNERS if name not in corners]
    if absent:
        raise linear.LinearError(f"the sign-off limits have no corner {', '.join(absent)}")
    folder = Path(folder)
    found = {"corners": corners, "variants": variants(text), "ring_max": ring_limits()}
    ringing = list(enumerate(found["variants"]))[:2]
    attempts = gain_attempts(text)
    settling = settling_variants(text)

    # Steps of the run, the first settling variant reusing the drawn studies, and the loads at two corners
    total = sum([len(corners),
                 (len(found["variants"]) - 1) * len(CORNERS),
                 len(ringing) * len(CORNERS),
                 2 * len(CROSSINGS),
                 len(attempts) * len(corners),
                 (3 * len(settling) - 1) * len(corners),
                 len(settling) * montecarlo.SAMPLES,
                 len(LEVEL_CORNERS) * len(OUT_LEVELS),
                 2 * len(LOADS)])
    progress = Progress("compensation", total)

    found["drawn"] = {}
    for name, corner in corners.items():
        found["drawn"][name] = study(text, corner, folder / "drawn" / name)
        progress.step(f"linear model of the drawn circuit at {name}")
    found["studies"] = {(0, name): found["drawn"][name] for name in CORNERS}
    for number, (label, variant) in list(enumerate(found["variants"]))[1:]:
        for name in CORNERS:
            found["studies"][number, name] = study(variant, corners[name], folder / f"variant{number}" / name)
            progress.step(f"linear model of variant {number} at {name}")

    found["rings"] = {}
    for number, (label, variant) in ringing:
        place = folder / "ring" / f"variant{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "amp3.spice").write_text(variant)
        for name in CORNERS:
            found["rings"][number, name] = ring(place / "amp3.spice", corners[name], place / name)
            progress.step(f"ring bench of variant {number} at {name}")

    found["crossings"] = {}
    for process, passive in CROSSINGS:
        for temp in ("cold", "hot"):
            name = f"{process}_{passive}_{temp}"
            found["crossings"][name] = study(text, kit_corners.parse(name), folder / "crossings" / name)
            progress.step(f"linear model at the crossing {name}")

    found["attempts"] = {"drawn": list(found["drawn"].values())}
    for label, variant in attempts:
        place = folder / "attempts" / re.sub(r"\W+", "_", label)
        found["attempts"][label] = []
        for name, corner in corners.items():
            found["attempts"][label].append(study(variant, corner, place / name))
            progress.step(f"linear model of the attempt with {label} at {name}")

    found["settling"] = []
    for number, (label, variant) in enumerate(settling):
        reused = found["drawn"] if number == 0 else None
        place = folder / "settling" / f"variant{number}"
        found["settling"].append((label, settling_run(variant, place, reused, jobs_at_once, progress,
                                                      f"settling variant {number}")))

    # Loads at tt and at the drawn circuit's slowest corner of the loaded step, one corner when that is tt
    rows = found["settling"][0][1]["corners"]
    steps = {name: row["step"] for name, row in rows.items()}
    found["load_corners"] = list(dict.fromkeys(["tt", worst_corner(steps, "ts500_r100k_ns")]))
    # The total counted the loads at two corners, so it drops when tt is also the slowest
    if len(found["load_corners"]) == 1:
        progress.total -= len(LOADS)
    found["levels"] = output_levels(text, folder / "levels", jobs_at_once, progress)
    place = folder / "loads"
    place.mkdir(parents=True, exist_ok=True)
    (place / "amp3.spice").write_text(text)
    found["loads"] = load_settling(place / "amp3.spice", place, found["load_corners"], jobs_at_once, progress)
    copied(found["loads"], steps)
    found["load_pairs"] = {}
    for resistance, name in found["loads"]:
        result = rows[name]["study"]
        elements = linear.linear_elements(result["devices"], result["op"])
        found["load_pairs"][resistance, name] = loaded_pair(elements, resistance)
    return found


def report(netlist, folder, run_line, jobs_at_once=2):
    text = Path(netlist).read_text()
    found = run(text, folder, jobs_at_once)
    corners, drawn, studies, rings, ring_max = (found[key] for key in ("corners", "drawn", "studies", "rings", "ring_max"))

    # Verdict of the drawn circuit
    figures = {}
    for name in CORNERS:
        seen = judged(studies[0, name])
        figures[name] = {"open_pair": seen["open_pair"], "closed_poles": seen["closed_poles"],
                         "agreement": max(studies[0, name]["open_agreement"], studies[0, name]["closed_agreement"]),
                         **{figure: rings[0, name][figure] for figure in RING_FIGURES}}
    passed, reasons = verdict(figures, ring_max)

    lines = ["<!-- Generated by python -m segnest.compensation from netlists/amp3.spice, do not edit -->", "",
             "# amp3 inner-loop damping", "", run_line, ""]
    limit_text = " and ".join(f"{ring_max[figure]:g} mV on {name[5:].upper()}" for name, figure in RING_ROWS.items())
    lines += ["## 1. Result", "",
              f"The drawn circuit {'holds' if passed else 'does not hold'} a damping ratio of at least {DAMPING_MIN} "
              f"for every complex pole pair under 1 GHz of the open-loop linear model, with a stable closed loop, "
              f".pz in agreement with the nodal eigenvalues to {AGREEMENT:g}, and no ringing above {limit_text} "
              f"in the ring bench (the ring_v1 and ring_v2 rows of the sign-off configuration), at {', '.join(CORNERS)}.", ""]
    if reasons:
        lines += ["The misses are listed below.", "", *[f"- {reason}" for reason in reasons], ""]

    lines += ["## 2. Variants", "",
              "Each variant was linearised at its own operating point in the unity-gain follower. The table gives the least damped "
              "complex pair under 1 GHz of the open-loop model (outer loop opened at INN) and of the closed follower, "
              "and the loop figures of the linear model computed as the loop bench's post script computes them. "
              "Where ngspice `.pz` and the nodal eigenvalues disagree, the row says so and gives the eigenvalues.", "",
              "| variant | corner | open-loop pair | closed-loop pair | closed loop | UGF (MHz) | PM (deg) | GM (dB) | V3 (V) | poles from |",
              "|---------|--------|----------------|------------------|-------------|-----------|----------|---------|--------|------------|"]
    for number, (label, _) in enumerate(found["variants"]):
        for name in CORNERS:
            result = studies[number, name]
            seen, loop = judged(result), result["figures"]
            lines.append(f"| {number}: {label} | {name} | {pair_text(seen['open_pair'])} | {pair_text(seen['closed_pair'])} "
                         f"| {'unstable' if seen['unstable'] else 'stable'} "
                         f"| {loop['ugf_mhz']:.1f} | {loop['pm_deg']:.1f} | {loop['gm_db']:.1f} | {result['v3']:.3f} "
                         f"| {'.pz' if seen['agreed'] else 'eigenvalues, .pz missed poles'} |")

    lines += ["", "## 3. Poles of the drawn circuit", "",
              "All poles under 1 GHz from ngspice `.pz` on the linear model. The eigenvalues of the nodal matrices were computed beside "
              "them, and the column gives the largest relative distance between the two sets.", "",
              "| corner | loop | poles | .pz against eigenvalues |", "|--------|------|-------|--------------------------|"]
    for name in CORNERS:
        for loop in ("open", "closed"):
            result = studies[0, name]
            lines.append(f"| {name} | {loop} | {pole_text(result[f'{loop}_poles'])} | {result[f'{loop}_agreement']:.1e} |")

    lines += ["", "## 4. Ring bench", "",
              "The ring bench was run on the transistor netlists of the drawn circuit and of variant 1 at the same corners "
              "(peak-to-peak in the window 1.5 us to 2 us, the larger of the closed follower and the loop opened at AC).", "",
              "| circuit | corner | ring_v1_mv | ring_v2_mv | V3, closed (V) |", "|---------|--------|------------|------------|----------------|"]
    for (number, name), values in rings.items():
        lines.append(f"| {number} | {name} | {values['ring_v1_mv']:.4g} | {values['ring_v2_mv']:.4g} | {values['v3_closed_v']:.3f} |")

    lines += ["", "## 5. Operating point", "",
              "The drawn circuit was biased in the unity-gain follower at every corner that the study runs. The table gives V3 and "
              "the values of CC, CD, RD and RB as the kit's devices give them at each corner (the cmim capacitance at 1 MHz, "
              "the rppd resistance at DC), with the supply current from the 10 uA reference. RB is the DC path of V3, the "
              "sum of RB1 to RB6.", "",
              "| corner | V3 (V) | CC (pF) | CD (pF) | RD (kohm) | RB (kohm) | supply (uA) |",
              "|--------|--------|---------|---------|-----------|-----------|-------------|"]
    for name, result in [*drawn.items(), *found["crossings"].items()]:
        values = result["passives"]
        segments = [name.upper() for name in DC_PATH]
        missing = {"CC", "CD", "RD", *segments} - set(values)
        if missing:
            raise linear.LinearError(f"{name}: the drawn circuit has no {', '.join(sorted(missing))}")
        lines.append(f"| {name} | {result['v3']:.3f} | {values['CC'] * 1e12:.3f} | {values['CD'] * 1e12:.3f} "
                     f"| {values['RD'] / 1e3:.3f} | {sum(values[segment] for segment in segments) / 1e3:.1f} "
                     f"| {result['idd_ua']:.1f} |")
    lines += ["", "The sizes were set from the operating point at tt, then checked at every corner. "
              "The table below gives each transistor's bias at tt.", "",
              "| device | ID (uA) | gm (uS) | gds (uS) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSAT (V) |",
              "|--------|---------|---------|----------|-------------|---------|---------|-----------|"]
    typical = drawn["tt"]
    for device in typical["devices"]:
        values = typical["op"]["devices"][device.name]
        if "gm" in values:
            current = abs(values["ids"])
            lines.append(f"| {device.name[1:].upper()} | {current * 1e6:.2f} | {values['gm'] * 1e6:.1f} | {values['gds'] * 1e6:.2f} "
                         f"| {values['gm'] / current:.1f} | {abs(values['vgs']):.3f} | {abs(values['vds']):.3f} | {abs(values['vdss']):.3f} |")
    lines += ["", f"The supply current is {typical['idd_ua']:.1f} uA with the 10 uA reference, and V3 sits at {typical['v3']:.3f} V.", ""]

    lines += ["## 6. Crossings at schematic level", "",
              "The crossings that the sign-off corners leave out were run on the linear model of the schematic's operating point. "
              "This is a first look only, because the crossings count as closed only with the loop and psrr benches on the extracted netlist.", "",
              "| crossing | A0 (dB) | UGF (MHz) | PM (deg) | GM (dB) | least damped pair |",
              "|----------|---------|-----------|----------|---------|-------------------|"]
    for name, result in found["crossings"].items():
        loop = result["figures"]
        lines.append(f"| {name} | {loop['a0_db']:.1f} | {loop['ugf_mhz']:.1f} | {loop['pm_deg']:.1f} | {loop['gm_db']:.1f} "
                     f"| {pair_text(least_damped(result['open_eigen']))} |")
    lines.append("")

    lines += ["## 7. Attempts at the a0_stretch row", "",
              "The drawn circuit misses the stretch row of 90 dB. Each attempt below lengthens, at the same W/L, an NMOS whose output "
              "conductance sets a stage's gain, and gives the least figure over the seven corners of the linear model "
              "(the greatest for the supply current).", "",
              "| attempt | A0 (dB) | PM (deg) | GM (dB) | least damping | supply (uA) |",
              "|---------|---------|----------|---------|---------------|-------------|"]
    for label, results in found["attempts"].items():
        zetas = [pair[1] for result in results if (pair := least_damped(result["open_eigen"]))]
        lines.append(f"| {label} | {min(r['figures']['a0_db'] for r in results):.1f} | {min(r['figures']['pm_deg'] for r in results):.1f} "
                     f"| {min(r['figures']['gm_db'] for r in results):.1f} | {min(zetas, default=1.0):.2f} | {max(r['idd_ua'] for r in results):.1f} |")
    lines.append("")

    summaries = [summary(label, found_run) for label, found_run in found["settling"]]
    lines += settling_lines(summaries)
    lines += load_lines(found["levels"], found["loads"], found["load_pairs"], found["load_corners"], summaries)
    return "\n".join(lines), passed, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segnest.compensation")
    parser.add_argument("--netlist", default="netlists/amp3.spice")
    parser.add_argument("--folder", default="build/compensation")
    parser.add_argument("--output", default="reports/amp3/compensation.md")
    batch.add_jobs_argument(parser)
    args = parser.parse_args(argv)
    try:
        run_line = provenance.line()
        text, passed, reasons = report(args.netlist, args.folder, run_line, args.jobs)
    except (spice.SpiceError, kit_corners.CornerError, provenance.ProvenanceError) as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(text)
    for reason in reasons:
        print(f"compensation: {reason}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
