# ============================================================================
# compensation.py   Inner-loop damping study of amp3
# ============================================================================
"""Poles of the linear model of amp3 and of variants of its compensation,
with .pz in ngspice and the nodal eigenvalues beside them, the ring bench at
the same corners, and a short report."""

import argparse
import importlib.util
import math
import numbers
import re
import sys
import tomllib
from pathlib import Path

import numpy

from segnest import corners as kit_corners
from segnest import linear, spice
from segnest.units import spice_number

CORNERS     = ("tt", "ss_cold", "ff_hot")
CROSSINGS   = [("ss", "bcs"), ("ff", "wcs"), ("sf", "typ"), ("fs", "typ")]
DAMPING_MIN = 0.5
BELOW_HZ    = 1e9
AGREEMENT   = 1e-3

# Ring limits are the sign-off rows, by row name and the ring bench's figure
SIGNOFF      = linear.ROOT / "signoff" / "amp3.toml"
RING_ROWS    = {"ring_v1": "ring_v1_mv", "ring_v2": "ring_v2_mv"}
RING_FIGURES = tuple(RING_ROWS.values())


def loop_post():
    spec = importlib.util.spec_from_file_location("loop_post", linear.ROOT / "benches" / "loop_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    post = loop_post()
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


def run(text, folder):
    """Every study and ring run of the report, the drawn circuit once per corner."""
    corners = linear.corners()
    absent = [name for name in CORNERS if name not in corners]
    if absent:
        raise linear.LinearError(f"the sign-off limits have no corner {', '.join(absent)}")
    folder = Path(folder)
    found = {"corners": corners, "variants": variants(text), "ring_max": ring_limits()}

    found["drawn"] = {name: study(text, corner, folder / "drawn" / name) for name, corner in corners.items()}
    found["studies"] = {(0, name): found["drawn"][name] for name in CORNERS}
    for number, (label, variant) in list(enumerate(found["variants"]))[1:]:
        for name in CORNERS:
            found["studies"][number, name] = study(variant, corners[name], folder / f"variant{number}" / name)

    found["rings"] = {}
    for number, (label, variant) in list(enumerate(found["variants"]))[:2]:
        place = folder / "ring" / f"variant{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "amp3.spice").write_text(variant)
        for name in CORNERS:
            found["rings"][number, name] = ring(place / "amp3.spice", corners[name], place / name)

    found["crossings"] = {}
    for process, passive in CROSSINGS:
        for temp in ("cold", "hot"):
            name = f"{process}_{passive}_{temp}"
            found["crossings"][name] = study(text, kit_corners.parse(name), folder / "crossings" / name)

    found["attempts"] = {"drawn": list(found["drawn"].values())}
    for label, variant in gain_attempts(text):
        place = folder / "attempts" / re.sub(r"\W+", "_", label)
        found["attempts"][label] = [study(variant, corner, place / name) for name, corner in corners.items()]
    return found


def report(netlist, folder):
    text = Path(netlist).read_text()
    found = run(text, folder)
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
             "# amp3 inner-loop damping", ""]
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
    return "\n".join(lines), passed, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segnest.compensation")
    parser.add_argument("--netlist", default="netlists/amp3.spice")
    parser.add_argument("--folder", default="build/compensation")
    parser.add_argument("--output", default="reports/amp3/compensation.md")
    args = parser.parse_args(argv)
    try:
        text, passed, reasons = report(args.netlist, args.folder)
    except (linear.LinearError, kit_corners.CornerError) as error:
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
