# ============================================================================
# compensation.py   Inner-loop damping study of amp3
# ============================================================================
"""Poles of the linear model of amp3 and of variants of its compensation,
with .pz in ngspice and the nodal eigenvalues beside them, the ring bench at
the same corners, and a short report."""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy

from segnest import corners as kit_corners
from segnest import linear
from segnest.units import spice_number

CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = [("ss", "bcs"), ("ff", "wcs"), ("sf", "typ"), ("fs", "typ")]
DAMPING_MIN = 0.5
BELOW_HZ = 1e9
AGREEMENT = 1e-3
RING_MAX_MV = 1.0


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
    result = {"v3": op["nodes"].get("v3"), "idd_ua": op["idd"] * 1e6}
    for loop in ("open", "closed"):
        poles = linear.pz_ngspice(subckt, folder, loop)
        second = linear.pz_matrices(ports, elements, loop)
        result[f"{loop}_poles"] = poles
        result[f"{loop}_eigen"] = second
        result[f"{loop}_agreement"] = max(agreement(poles, second), agreement(second, poles))
    frequencies = numpy.logspace(0, 10, 1001)
    figures, notes = loop_post().margins(list(frequencies), list(linear.open_loop_response(ports, elements, frequencies)))
    result["figures"], result["notes"] = figures, notes
    return result


def agreement(first, second):
    """Largest relative distance from each pole under 1 GHz to the nearest of the other list."""
    worst = 0.0
    for pole in [p for p in first if abs(p) < BELOW_HZ]:
        nearest = min(abs(pole - other) for other in second)
        worst = max(worst, nearest / abs(pole))
    return worst


def least_damped(poles):
    pairs = linear.complex_pairs(poles, BELOW_HZ)
    return min(pairs, key=lambda pair: pair[1]) if pairs else None


# ----------------------------------------------------------------------------
# Ring bench at a corner
# ----------------------------------------------------------------------------

def ring(netlist, corner, folder):
    text = linear.run_bench("ring", netlist, folder, corner)
    values = dict(re.findall(r"(?m)^(ring_v[12]_mv|v3_closed_v|v3_open_v) = (\S+)", text))
    missing = {"ring_v1_mv", "ring_v2_mv", "v3_closed_v"} - set(values)
    if missing:
        raise linear.LinearError(f"{folder}: the ring bench printed no {', '.join(sorted(missing))}")
    return {key: float(value) for key, value in values.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def pole_text(poles):
    shown = sorted((p for p in poles if abs(p) < BELOW_HZ and p.imag >= 0), key=abs)
    return ", ".join(f"{abs(p) / 1e6:.3g} MHz" + (f" (zeta {linear.damping(p):.2f})" if p.imag > 0 else "") for p in shown)


def report(netlist, folder):
    text = Path(netlist).read_text()
    corners = linear.corners()
    lines = ["<!-- Generated by python -m segnest.compensation from netlists/amp3.spice, do not edit -->", "",
             "# amp3 inner-loop damping", ""]
    rows, verdict = [], True
    for number, (label, variant) in enumerate(variants(text)):
        for name in CORNERS:
            result = study(variant, corners[name], Path(folder) / f"variant{number}" / name)
            # .pz can drop a pair, so the eigenvalues decide where the two disagree
            agreed = max(result["open_agreement"], result["closed_agreement"]) < AGREEMENT
            source = "poles" if agreed else "eigen"
            pair = least_damped(result[f"open_{source}"])
            closed = least_damped(result[f"closed_{source}"])
            unstable = any(p.real > 0 for p in result[f"closed_{source}"])
            result["agreed"] = agreed
            figures = result["figures"]
            rows.append((number, label, name, pair, closed, unstable, figures, result))
            if number == 0:
                verdict &= bool(pair is None or pair[1] >= DAMPING_MIN) and not unstable and agreed
    lines += ["## 1. Result", "",
              f"The drawn circuit {'holds' if verdict else 'does not hold'} a damping ratio of at least {DAMPING_MIN} "
              f"for every complex pole pair under 1 GHz of the open-loop linear model, with a stable closed loop and "
              f"no ringing above {RING_MAX_MV:g} mV in the ring bench, at {', '.join(CORNERS)}.", ""]
    lines += ["## 2. Variants", "",
              "Each variant was linearised at its own operating point in the unity-gain follower. The table gives the least damped "
              "complex pair under 1 GHz of the open-loop model (outer loop opened at INN) and of the closed follower, "
              "and the loop figures of the linear model computed as the loop bench's post script computes them. "
              "Where ngspice `.pz` and the nodal eigenvalues disagree, the row says so and gives the eigenvalues.", "",
              "| variant | corner | open-loop pair | closed-loop pair | closed loop | UGF (MHz) | PM (deg) | GM (dB) | V3 (V) | poles from |",
              "|---------|--------|----------------|------------------|-------------|-----------|----------|---------|--------|------------|"]
    for number, label, name, pair, closed, unstable, figures, result in rows:
        def show(p):
            return "none" if p is None else f"{p[0] / 1e6:.0f} MHz, zeta {p[1]:.2f}"
        lines.append(f"| {number}: {label} | {name} | {show(pair)} | {show(closed)} | {'unstable' if unstable else 'stable'} "
                     f"| {figures['ugf_mhz']:.1f} | {figures['pm_deg']:.1f} | {figures['gm_db']:.1f} | {result['v3']:.3f} "
                     f"| {'.pz' if result['agreed'] else 'eigenvalues, .pz missed poles'} |")
    lines += ["", "## 3. Poles of the drawn circuit", "",
              "All poles under 1 GHz from ngspice `.pz` on the linear model. The eigenvalues of the nodal matrices were computed beside "
              "them, and the column gives the largest relative distance between the two sets.", "",
              "| corner | loop | poles | .pz against eigenvalues |", "|--------|------|-------|--------------------------|"]
    for number, label, name, pair, closed, unstable, figures, result in rows:
        if number == 0:
            for loop in ("open", "closed"):
                lines.append(f"| {name} | {loop} | {pole_text(result[f'{loop}_poles'])} | {result[f'{loop}_agreement']:.1e} |")
    lines += ["", "## 4. Ring bench", "",
              "The ring bench was run on the transistor netlists of the drawn circuit and of variant 1 at the same corners "
              "(peak-to-peak in the window 1.5 us to 2 us, the larger of the closed follower and the loop opened at AC).", "",
              "| circuit | corner | ring_v1_mv | ring_v2_mv | V3, closed (V) |", "|---------|--------|------------|------------|----------------|"]
    for number, (label, variant) in list(enumerate(variants(text)))[:2]:
        place = Path(folder) / "ring" / f"variant{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "amp3.spice").write_text(variant)
        for name in CORNERS:
            figures = ring(place / "amp3.spice", corners[name], place / name)
            ringing = figures["ring_v1_mv"] > RING_MAX_MV or figures["ring_v2_mv"] > RING_MAX_MV
            if number == 0:
                verdict &= not ringing
            lines.append(f"| {number} | {name} | {figures['ring_v1_mv']:.4g} | {figures['ring_v2_mv']:.4g} | {figures['v3_closed_v']:.3f} |")
    lines += ["", "## 5. Operating point at tt", "",
              "The sizes were set from the operating point of the unity-gain follower at tt, then checked at every corner. "
              "The table gives each transistor's bias.", "",
              "| device | ID (uA) | gm (uS) | gds (uS) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSAT (V) |",
              "|--------|---------|---------|----------|-------------|---------|---------|-----------|"]
    _, devices, op = linear.operating_point(text, corners["tt"], Path(folder) / "op")
    for device in devices:
        values = op["devices"][device.name]
        if "gm" in values:
            current = abs(values["ids"])
            lines.append(f"| {device.name[1:].upper()} | {current * 1e6:.2f} | {values['gm'] * 1e6:.1f} | {values['gds'] * 1e6:.2f} "
                         f"| {values['gm'] / current:.1f} | {abs(values['vgs']):.3f} | {abs(values['vds']):.3f} | {abs(values['vdss']):.3f} |")
    lines += ["", f"The supply current is {op['idd'] * 1e6:.1f} uA with the 10 uA reference, and V3 sits at {op['nodes']['v3']:.3f} V.", ""]
    lines += ["## 6. Crossings at schematic level", "",
              "The crossings that the sign-off corners leave out were run on the linear model of the schematic's operating point. "
              "This is a first look only, because the crossings count as closed only with the loop and psrr benches on the extracted netlist.", "",
              "| crossing | A0 (dB) | UGF (MHz) | PM (deg) | GM (dB) | least damped pair |",
              "|----------|---------|-----------|----------|---------|-------------------|"]
    for process, passives in CROSSINGS:
        for temp in (-40, 125):
            name = f"{process}_{passives}_{'cold' if temp < 0 else 'hot'}"
            result = study(text, kit_corners.parse(name), Path(folder) / "crossings" / name)
            figures, pair = result["figures"], least_damped(result["open_eigen"])
            shown = "none" if pair is None else f"{pair[0] / 1e6:.0f} MHz, zeta {pair[1]:.2f}"
            lines.append(f"| {name} | {figures['a0_db']:.1f} | {figures['ugf_mhz']:.1f} | {figures['pm_deg']:.1f} | {figures['gm_db']:.1f} | {shown} |")
    lines.append("")
    lines += ["## 7. Attempts at the a0_stretch row", "",
              "The drawn circuit misses the stretch row of 90 dB. Each attempt below lengthens, at the same W/L, an NMOS whose output "
              "conductance sets a stage's gain, and gives the least figure over the seven corners of the linear model "
              "(the greatest for the supply current).", "",
              "| attempt | A0 (dB) | PM (deg) | GM (dB) | least damping | supply (uA) |",
              "|---------|---------|----------|---------|---------------|-------------|"]
    for label, variant in [("drawn", text), *gain_attempts(text)]:
        results = [study(variant, corner, Path(folder) / "attempts" / re.sub(r"\W+", "_", label) / name) for name, corner in corners.items()]
        zetas = [pair[1] for result in results if (pair := least_damped(result["open_eigen"]))]
        lines.append(f"| {label} | {min(r['figures']['a0_db'] for r in results):.1f} | {min(r['figures']['pm_deg'] for r in results):.1f} "
                     f"| {min(r['figures']['gm_db'] for r in results):.1f} | {min(zetas, default=1.0):.2f} | {max(r['idd_ua'] for r in results):.1f} |")
    lines.append("")
    return "\n".join(lines), verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segnest.compensation")
    parser.add_argument("--netlist", default="netlists/amp3.spice")
    parser.add_argument("--folder", default="build/compensation")
    parser.add_argument("--output", default="reports/amp3/compensation.md")
    args = parser.parse_args(argv)
    try:
        text, verdict = report(args.netlist, args.folder)
    except linear.LinearError as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
