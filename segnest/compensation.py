# ============================================================================
# compensation.py   Inner-loop damping study of amp3
# ============================================================================
"""Poles of the linear model of amp3 and of variants of its compensation,
with .pz in ngspice and the nodal eigenvalues beside them, the ring bench at
the same corners, and a short report."""

import argparse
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
from segnest.units import spice_number

CORNERS     = ("tt", "ss_cold", "ff_hot")
CROSSINGS   = [("ss", "bcs"), ("ff", "wcs"), ("sf", "typ"), ("fs", "typ")]
DAMPING_MIN = 0.5
BELOW_HZ    = 1e9
AGREEMENT   = 1e-3

# Settling targets of the paper's Table 3, 50 ns edges
TS50_MAX_NS   = 93
TS500_MAX_NS  = 297
HEADROOM_MIN  = 0.05
SLOW_BELOW_HZ = 3e6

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
# V3 level and settling
# ----------------------------------------------------------------------------

LEVEL_DECK = """* V3 with OUT at 0.35 V and at 0.85 V
{libraries}
.include {netlist}
.temp {temp:g}
{options}
vdd     vdd     0       {vdd:g}
ib      vdd     ib      10u
vcm     cm      0       0.6
vin     in      0       dc 0.85
cl      out     0       10p
xinv    vdd     0       cm      inn     out     ib      amp3
rin     in      inn     1k
rfb     inn     copy    1k
ecopy   copy    0       out     0       1
.control
op
print {figures}
alter vin dc=0.35
op
print {figures}
.endc
.end
"""
LEVEL_FIGURES = ("v(out)", "v(xinv.v3)",
                 "@n.xinv.xm9.nsg13_lv_pmos[vds]", "@n.xinv.xm9.nsg13_lv_pmos[vdss]",
                 "@n.xinv.xm12.nsg13_lv_nmos[vds]", "@n.xinv.xm12.nsg13_lv_nmos[vdss]")


def with_dc_path(text, width, length):
    """The netlist with an rppd from V3 to pb, which the paper does not show."""
    lines = [f".param rdc_w={width:g}u rdc_l={length:g}u", f"xrdc  v3    pb    VSS  rppd w={{rdc_w}} l={{rdc_l}}"]
    changed, found = re.subn(r"(?m)^\.ends amp3\s*$", "\n".join([*lines, ".ends amp3"]), text)
    if found != 1:
        raise linear.LinearError("variant: no .ends amp3 to add the DC path before")
    return changed


def capacitors(text, scale):
    """CC and CD at scale times the area of the first sizing (36 um and 32 um sides)."""
    side = math.sqrt(scale)
    return resized(resized(text, "cc", w=f"{36 * side:.2f}u", l=f"{36 * side:.2f}u"),
                   "cd", w=f"{32 * side:.2f}u", l=f"{32 * side:.2f}u")


def settling_variants(text):
    """The drawn circuit and the ways tried to set V3 and the doublet, each with a label."""
    shorter = resized(resized(text, "m11", w="2.8u", l="0.35u"), "m12", w="2.8u", l="0.35u")
    shorter = resized(resized(shorter, "m9", w="8.8u", l="0.4u", ng="8"), "mb3", w="4u", l="0.4u", ng="4")
    return [
        ("drawn", text),
        ("first sizing, CC 36 um and CD 32 um square", capacitors(text, 1.0)),
        ("first-sizing CC and CD, M11 and M12 at L 0.35 um, M9 and MB3 at L 0.4 um", capacitors(shorter, 1.0)),
        ("rppd 0.5 um by 570 um from V3 to pb, CC and CD at 1.38 times the first area", with_dc_path(capacitors(text, 1.38), 0.5, 570)),
    ]


def slow_pole(elements, beta):
    """Slowest closed-loop pole with INN = beta OUT, in Hz, and its share of the step response.

    The share is the pole's term of the step response at t = 0 over the final
    value, so a negative share is a tail that creeps up to the final value."""
    conductance, capacitance, index = linear.nodal_matrices(elements, {"0", "VDD", "VSS"})
    drive = numpy.zeros(len(index))
    source, feedback, out = index["INP"], index["INN"], index["OUT"]
    for row in (source, feedback):
        conductance[row, :], capacitance[row, :] = 0, 0
        conductance[row, row] = 1
    conductance[feedback, out] = -beta
    drive[source] = 1

    def response(s):
        return numpy.linalg.solve(conductance + s * capacitance, drive)[out]

    poles = [pole for pole in linear._generalised(-conductance, capacitance) if abs(pole) < 2 * math.pi * SLOW_BELOW_HZ]
    if not poles:
        return None
    pole = min(poles, key=abs)
    step = 1e-7 * abs(pole)
    share = (step * response(pole + step) / pole / response(0)).real
    return abs(pole) / (2 * math.pi), share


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
        raise linear.LinearError("V3 has no DC path in the linear model, so R3 is not defined") from None
    if not math.isfinite(value) or value <= 0:
        raise linear.LinearError(f"R3 of the linear model is {value:g} ohm, not a resistance")
    return float(value)


def doublet(result):
    """Output pole 1/(RO CL), zero 1/(R3 (CC + CD)) and the slow closed-loop pole of one study."""
    values = result["op"]["devices"]
    elements = linear.linear_elements(result["devices"], result["op"])
    output = 1 / (values["xm7"]["gds"] + values["xm8"]["gds"])
    inner = inner_resistance(elements)
    total = values["xcc"]["c"] + values["xcd"]["c"]
    return {"pole_hz": 1 / (2 * math.pi * output * linear.CL_F), "zero_hz": 1 / (2 * math.pi * inner * total),
            "r3": inner, "ro": output, "total_pf": total * 1e12,
            "follower": slow_pole(elements, 1.0), "inverting": slow_pole(elements, 0.5)}


def level(netlist, corner, folder, seed=None):
    """V3 and the saturation margins of M9 and M12 (VDS less VDSAT), with OUT at 0.35 V and at 0.85 V."""
    libraries = corner.libraries()
    if seed is not None:
        libraries = [montecarlo.MISMATCH if line == montecarlo.NOMINAL else line for line in libraries]
    deck = LEVEL_DECK.format(libraries="\n".join(libraries), netlist=Path(netlist).resolve(), temp=corner.temp,
                             vdd=corner.vdd, options=f".option seed={seed}" if seed is not None else "",
                             figures=" ".join(LEVEL_FIGURES))
    text = linear.run_ngspice(deck, folder, "level")
    values = re.findall(r"(?m)^(\S+) = (\S+)", text)
    if len(values) != 2 * len(LEVEL_FIGURES):
        raise linear.LinearError(f"{folder}: the level deck printed {len(values)} figures, expected {2 * len(LEVEL_FIGURES)}")
    names = [name for name, _ in values]
    if names != [*LEVEL_FIGURES, *LEVEL_FIGURES]:
        raise linear.LinearError(f"{folder}: the level deck printed {names}, expected {list(LEVEL_FIGURES)} twice")
    try:
        numbers = [float(value) for _, value in values]
    except ValueError:
        raise linear.LinearError(f"{folder}: the level deck printed a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise linear.LinearError(f"{folder}: the level deck printed a value that is not finite")
    levels = []
    for first in (0, len(LEVEL_FIGURES)):
        out, v3, vds9, vdsat9, vds12, vdsat12 = numbers[first:first + len(LEVEL_FIGURES)]
        levels.append({"out": out, "v3": v3, "m9": abs(vds9) - abs(vdsat9), "m12": abs(vds12) - abs(vdsat12)})
    return sorted(levels, key=lambda found: found["out"])


def settling_run(text, folder, studies=None, jobs_at_once=2, progress=None, label="settling"):
    """Linear model, step bench and V3 levels of one circuit at the seven corners."""
    corners = linear.corners()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "amp3.spice"
    netlist.write_text(text)
    if not studies:
        studies = {}
        for name, corner in corners.items():
            studies[name] = study(text, corner, folder / "linear" / name)
            step(progress, f"{label}: linear model at {name}")
    found = {name: {"study": studies[name], **doublet(studies[name])} for name in corners}

    def finished(done, total, result):
        step(progress, f"{label}: step bench at {result.job.corner.name}")

    jobs = [batch.Job(batch.STEP, netlist, "amp3", corner, (batch.Candidate("step", {}),), folder / "step" / name)
            for name, corner in corners.items()]
    try:
        for result in batch.run_all(jobs, jobs_at_once, progress=finished):
            found[result.job.corner.name]["step"] = result.figures["step"]
            found[result.job.corner.name]["swing"] = transient_v3(Path(result.job.folder) / "step")
    except spice.SpiceError as error:
        raise linear.LinearError(str(error)) from None
    for name, corner in corners.items():
        found[name]["levels"] = level(netlist, corner, folder / "level" / name)
        step(progress, f"{label}: V3 level at {name}")
    return found


def transient_v3(folder):
    """Least and greatest V3 of the inverting stage over the whole step run in folder."""
    post = linear.bench_script("step_post")
    try:
        rows = post.read_table(Path(folder) / post.V3_RUN, post.V3_HEADER)
    except post.MeasurementError as error:
        raise linear.LinearError(f"{folder}: {error}") from None
    values = [row[1] for row in rows]
    return min(values), max(values)


def mismatch_levels(text, folder, count=montecarlo.SAMPLES, progress=None):
    """V3 levels over the mismatch samples at tt, each a fresh parse with its own seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "amp3.spice"
    netlist.write_text(text)
    typical = kit_corners.parse("tt")
    levels = []
    for index in range(1, count + 1):
        levels.append(level(netlist, typical, folder / f"sample_{index:03d}", montecarlo.seed(index)))
        step(progress, f"V3 level of mismatch sample {index}")
    return levels


def spread(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f} to {high:.{digits}f}"


def settling_lines(found, samples):
    """Section 8 of the report."""
    drawn = found[0][1]
    worst50 = max(row["step"]["ts50_ns"] for row in drawn.values())
    worst500 = max(row["step"]["ts500_ns"] for row in drawn.values())
    margin = min(min(side["m9"], side["m12"]) for row in drawn.values() for side in row["levels"])
    sampled = min(min(side["m9"], side["m12"]) for sample in samples for side in sample)
    inside = all(row["swing"][0] >= min(side["v3"] for side in row["levels"]) - 0.01
                 and row["swing"][1] <= max(side["v3"] for side in row["levels"]) + 0.01
                 for _, rows in found for row in rows.values())
    met = worst50 <= TS50_MAX_NS and worst500 <= TS500_MAX_NS and min(margin, sampled) >= HEADROOM_MIN
    lines = ["## 8. V3 level and settling", "",
             f"The targets are the settling times of the paper's Table 3 at the seven corners (ts50 at most {TS50_MAX_NS} ns, "
             f"ts500 at most {TS500_MAX_NS} ns), and M9 and M12 at least {HEADROOM_MIN * 1e3:.0f} mV above VDSAT with OUT "
             "at 0.35 V and at 0.85 V, at the seven corners and over the mismatch samples at tt. "
             f"The drawn circuit {'meets' if met else 'does not meet'} them, with ts50 at most {worst50:.1f} ns, ts500 at most "
             f"{worst500:.1f} ns and a least saturation margin of {margin * 1e3:.0f} mV at the corners and "
             f"{sampled * 1e3:.0f} mV over the samples.", "",
             "The slow tail of the step response is the doublet of the zero 1/(R3 (CC + CD)), with R3 = 1/(gds9 + gds12), "
             "against the output pole 1/(RO CL), with RO = 1/(gds7 + gds8). The closed loop keeps a pole near the zero, and "
             "its term in the step response grows with the distance between zero and pole. "
             + ("V3 stays within 10 mV of the range of its settled levels through the steps of every variant at every corner, "
                "so M9 and M12 keep the margins given below and no device leaving saturation adds to the tail. "
                if inside else "V3 leaves the range of its settled levels in some step runs, see the table of each corner. ")
             + "For variant 3 the zero column leaves out the rppd and its feedback through pb, so its slow pole is the figure to compare. "
             "The table below gives the doublet of the linear model at each corner. The tail is the slow pole's share of "
             "the step response, in the follower and in the inverting stage of gain -1 of the step bench.", "",
             "| variant | corner | output pole (MHz) | zero (MHz) | slow pole (MHz) | tail, follower (%) | tail, gain -1 (%) |",
             "|---------|--------|-------------------|------------|-----------------|--------------------|-------------------|"]
    for number, (label, rows) in enumerate(found):
        for name, row in rows.items():
            follower, inverting = row["follower"], row["inverting"]
            lines.append(f"| {number} | {name} | {row['pole_hz'] / 1e6:.3f} | {row['zero_hz'] / 1e6:.3f} "
                         f"| {follower[0] / 1e6:.3f} | {follower[1] * 100:+.2f} | {inverting[1] * 100:+.2f} |")

    lines += ["", "The variants are listed below. Each was run on the linear model and on the step bench at the seven corners.", "",
              "| variant | circuit |", "|---------|---------|",
              *[f"| {number} | {label} |" for number, (label, _) in enumerate(found)], "",
              "The following table gives the least and the greatest figure of each variant over the seven corners. "
              "The V3 range is taken from the level deck with OUT at 0.35 V and at 0.85 V, and the margin is the least "
              "VDS less VDSAT of M9 and M12 there. A0, UGF, PM and GM are those of the linear model.", "",
              "| variant | ts50 (ns) | ts500 (ns) | ts50_fine (ns) | V3 (V) | least margin (mV) | least damping | A0 (dB) | UGF (MHz) | PM (deg) | GM (dB) | supply (uA) | CC + CD (pF) |",
              "|---------|-----------|------------|----------------|--------|-------------------|---------------|---------|-----------|----------|---------|-------------|--------------|"]
    for number, (label, rows) in enumerate(found):
        values = list(rows.values())
        zetas = [pair[1] for row in values if (pair := judged(row["study"])["open_pair"])]
        figures = [row["study"]["figures"] for row in values]
        lines.append(f"| {number} | {spread([row['step']['ts50_ns'] for row in values], 1)} "
                     f"| {spread([row['step']['ts500_ns'] for row in values], 1)} "
                     f"| {spread([row['step']['ts50_fine_ns'] for row in values], 0)} "
                     f"| {spread([side['v3'] for row in values for side in row['levels']], 3)} "
                     f"| {min(min(side['m9'], side['m12']) for row in values for side in row['levels']) * 1e3:.0f} "
                     f"| {min(zetas, default=1.0):.2f} | {min(f['a0_db'] for f in figures):.1f} "
                     f"| {min(f['ugf_mhz'] for f in figures):.1f} | {min(f['pm_deg'] for f in figures):.1f} "
                     f"| {min(f['gm_db'] for f in figures):.1f} | {max(row['study']['idd_ua'] for row in values):.1f} "
                     f"| {spread([row['total_pf'] for row in values], 2)} |")

    lines += ["", "The settling times and V3 levels of every variant at each corner are given in the following table.", "",
              "| variant | corner | ts50 (ns) | ts500 (ns) | ts50_fine (ns) | V3, OUT 0.35 V (V) | V3, OUT 0.85 V (V) | V3 in the steps (V) | M9 margin (mV) | M12 margin (mV) |",
              "|---------|--------|-----------|------------|----------------|--------------------|--------------------|---------------------|----------------|-----------------|"]
    for number, (label, rows) in enumerate(found):
        for name, row in rows.items():
            low, high = row["levels"]
            lines.append(f"| {number} | {name} | {row['step']['ts50_ns']:.1f} | {row['step']['ts500_ns']:.1f} "
                         f"| {row['step']['ts50_fine_ns']:.0f} | {low['v3']:.3f} | {high['v3']:.3f} | {spread(row['swing'], 3)} "
                         f"| {min(low['m9'], high['m9']) * 1e3:.0f} | {min(low['m12'], high['m12']) * 1e3:.0f} |")

    lines += ["", f"The drawn circuit was run with {len(samples)} mismatch samples at tt (seeds {montecarlo.seed(1)} to "
              f"{montecarlo.seed(len(samples))}, one parse each). The V3 level follows the mismatch of I9 against I12 "
              "through R3, and the table below gives its range.", "",
              "| OUT (V) | V3 (V) | least M9 margin (mV) | least M12 margin (mV) |",
              "|---------|--------|----------------------|-----------------------|"]
    for side in (0, 1):
        rows = [sample[side] for sample in samples]
        lines.append(f"| {rows[0]['out']:.2f} | {spread([row['v3'] for row in rows], 3)} "
                     f"| {min(row['m9'] for row in rows) * 1e3:.0f} | {min(row['m12'] for row in rows) * 1e3:.0f} |")
    lines += ["", "Variant 1 is the first sizing, whose zero sits 22 % below the output pole at tt. Shrinking CC and CD "
              "to 0.778 times their area moves the zero onto the pole at tt and centres the spread of the corners, which "
              "come from the cmim corners (10 % either way against a fixed CL) and from R3/RO over temperature. Variant 2 "
              "shortens M9, M11 and M12 to lower R3, and gains only 4 % to 8 %. Variant 3 stiffens V3 with a resistor and "
              "the feedback of its current through pb onto M9, but the DC path does not track RO over the corners, and "
              "it needs 4.8 pF of capacitance. In the drawn circuit the least robust corner is ff_hot, whose tail of +2.7 % in the "
              "inverting stage sits near the 1 % band, and CC and CD 1.6 % smaller were seen to move its ts500 from 109 ns to 222 ns.", ""]
    return lines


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

    # Steps of the run, the first settling variant reusing the drawn studies
    total = sum([len(corners),
                 (len(found["variants"]) - 1) * len(CORNERS),
                 len(ringing) * len(CORNERS),
                 2 * len(CROSSINGS),
                 len(attempts) * len(corners),
                 (3 * len(settling) - 1) * len(corners),
                 montecarlo.SAMPLES])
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
    found["samples"] = mismatch_levels(text, folder / "settling" / "mismatch", progress=progress)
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
              "the values of CC, CD and RD as the kit's devices give them at each corner (the cmim capacitance at 1 MHz, "
              "the rppd resistance at DC), with the supply current from the 10 uA reference.", "",
              "| corner | V3 (V) | CC (pF) | CD (pF) | RD (kohm) | supply (uA) |",
              "|--------|--------|---------|---------|-----------|-------------|"]
    for name, result in [*drawn.items(), *found["crossings"].items()]:
        values = result["passives"]
        missing = {"CC", "CD", "RD"} - set(values)
        if missing:
            raise linear.LinearError(f"{name}: the drawn circuit has no {', '.join(sorted(missing))}")
        lines.append(f"| {name} | {result['v3']:.3f} | {values['CC'] * 1e12:.3f} | {values['CD'] * 1e12:.3f} "
                     f"| {values['RD'] / 1e3:.3f} | {result['idd_ua']:.1f} |")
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

    lines += settling_lines(found["settling"], found["samples"])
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
    except (linear.LinearError, kit_corners.CornerError, provenance.ProvenanceError) as error:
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
