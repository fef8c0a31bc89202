# ============================================================================
# gmid.py   gm/ID tables of the sg13_lv transistors
# ============================================================================
import concurrent.futures
import math
import os
import re
import sys
import time
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy

from segnest import corners, spice
from segnest import spec as specification
from segnest.spice import batch

DEVICES    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
AXES       = ("l", "vgs", "vds", "vbs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vt")
OPERATING  = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth")
WIDTH_UM   = 10.0
FINGERS    = 2
OUTPUT     = Path("build/gmid")
JOBS       = min(os.cpu_count() or 1, 2)
FORMAT     = "segnest-gmid 1"
COLUMNS    = ("device", *AXES, *QUANTITIES)

SMALL_TABLE   = "tests/cases/gmid_tt.txt"
SMALL_COMMAND = (".venv/bin/python -c \"from segnest.sizing import gmid;"
                 f" gmid.write_small('{SMALL_TABLE}')\"")

# The model reports pmos currents, conductances and VT as positive numbers, so both
# devices are stored as they come. Per-width values hold only for fingers near 5 um.
ABOUT = (f"Quantities per um of total width, swept at W = {WIDTH_UM:g} um in {FINGERS} fingers. "
         "Units A/um, S/um, F/um and V, against L in um. "
         "The pmos is stored as magnitudes against |VGS|, |VDS| and |VBS|, with VBS the reverse bias. "
         "Cgg = cgg + cgsol + cgdol, Cgd = cgd + cgdol, Cdd = cdd + cgdol + cjd (PSP operating-point values).")


class GmidError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def steps(start, stop, count):
    return tuple(round(float(value), 9) for value in numpy.linspace(start, stop, count))


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs:     tuple
    vds:     tuple
    reverse: tuple

    def axes(self, device):
        """Table axes, ascending. The nmos body axis is negative, the pmos one a magnitude."""
        vbs = sorted(0.0 - value if device == "nmos" else value for value in self.reverse)
        return tuple(numpy.array(values, dtype=float) for values in (self.lengths, self.vgs, self.vds, vbs))


FULL  = Grid(lengths=(0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0),
             vgs=steps(0.0, 1.2, 121), vds=steps(0.05, 1.2, 24), reverse=steps(0.0, 0.6, 7))
SMALL = Grid(lengths=(0.5, 1.0), vgs=steps(0.0, 1.2, 13), vds=(0.2, 0.7, 1.2), reverse=(0.0, 0.3))


# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------

def formed(values, width_um=WIDTH_UM):
    """Table quantities from the PSP operating-point values of one instance.

    PSP leaves the overlap and junction parts out of cgg, cgd and cdd, so they
    are added back here to give what a node of the circuit sees."""
    per = 1.0 / width_um
    return {"id":  values["ids"] * per,
            "gm":  values["gm"] * per,
            "gds": values["gds"] * per,
            "gmb": values["gmb"] * per,
            "cgg": (values["cgg"] + values["cgsol"] + values["cgdol"]) * per,
            "cgd": (values["cgd"] + values["cgdol"]) * per,
            "cdd": (values["cdd"] + values["cgdol"] + values["cjd"]) * per,
            "vt":  values["vth"]}


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

def uniform_step(values, name):
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise GmidError(f"the {name} grid needs at least two points")
    gaps = numpy.diff(values)
    if gaps[0] <= 0 or not numpy.allclose(gaps, gaps[0], rtol=0, atol=1e-9):
        raise GmidError(f"the {name} grid is not evenly spaced and rising, so a .dc sweep cannot hold it")
    return float(gaps[0])


def volts(value):
    return f"{value + 0.0:g}"


def inner(device, index):
    return f"@n.xm{index}.n{DEVICES[device]}"


def sweep_deck(corner, device, grid):
    """One ngspice deck that sweeps every length at once, one .dc per body bias."""
    if device not in DEVICES:
        raise GmidError(f"no device {device!r}, only {', '.join(DEVICES)}")
    sign = 1 if device == "nmos" else -1
    vgs_step = uniform_step(grid.vgs, "VGS")
    vds_step = uniform_step(grid.vds, "VDS")
    _, _, _, vbs = grid.axes(device)

    lines = [f"* gm/ID sweep of {DEVICES[device]} at {corner.name}", *corner.header()]
    for index, length in enumerate(grid.lengths):
        lines.append(f"xm{index} d g 0 b {DEVICES[device]} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
    lines += ["vg g 0 0", f"vd d 0 {volts(sign * grid.vds[0])}", "vb b 0 0", ".control", "set filetype=binary"]
    lines.append("save v(g) v(d) v(b)")
    for index in range(len(grid.lengths)):
        lines.append("save " + " ".join(f"{inner(device, index)}[{name}]" for name in OPERATING))

    # Gate inside, drain outside, so each .dc gives a VDS by VGS block
    for step, bias in enumerate(vbs):
        lines += [f"alter vb dc={volts(bias)}",
                  f"dc vg {volts(sign * grid.vgs[0])} {volts(sign * grid.vgs[-1])} {volts(sign * vgs_step)}"
                  f" vd {volts(sign * grid.vds[0])} {volts(sign * grid.vds[-1])} {volts(sign * vds_step)}",
                  f"write sweep_{step}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

WRAPPED = re.compile(r"^[iv]\((@.*\])\)$")


def read_raw(path):
    """Vector names and a points by vectors array from a binary ngspice raw file of real data."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise GmidError(f"{path}: cannot be read ({error.strerror})") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path}: no binary data section")
    try:
        header = content[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise GmidError(f"{path}: header is not text") from None

    fields, names = {}, []
    lines = header.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[number + 1:]:
                words = entry.split()
                if len(words) < 2 or words[0] != str(len(names)):
                    raise GmidError(f"{path}: variable line {entry.strip()!r} does not parse")
                names.append(words[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise GmidError(f"{path}: complex data, a .dc sweep was expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise GmidError(f"{path}: no variable or point count in the header") from None
    if count != len(names):
        raise GmidError(f"{path}: header gives {count} variables but lists {len(names)}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != count * points * 8:
        raise GmidError(f"{path}: {len(data)} bytes of data, {count * points * 8} expected for"
                        f" {points} points of {count} variables")
    table = numpy.frombuffer(data, dtype="<f8").reshape(points, count)
    return [WRAPPED.sub(r"\1", name) for name in names], table


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def check_bias(folder, name, found, expected):
    if found.shape != expected.shape or not numpy.allclose(found, expected, rtol=0, atol=1e-9):
        raise GmidError(f"{folder}: {name} of the sweep is not the grid asked for")


def sweep(corner, device, folder, grid=None):
    """Table axes and quantities of one device at one corner, from ngspice in its own run folder."""
    grid = grid or FULL
    folder = Path(folder)
    deck = sweep_deck(corner, device, grid)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep_*.raw"):
        stale.unlink()
    try:
        spice.run(deck, folder, f"sweep_{device}")
    except spice.SpiceError as error:
        message = str(error)
        raise GmidError(message if message.startswith(str(folder)) else f"{folder}: {message}") from None

    axes = grid.axes(device)
    sign = 1 if device == "nmos" else -1
    lengths, vgs, vds, vbs = axes
    shape = tuple(len(axis) for axis in axes)
    values = {quantity: numpy.empty(shape) for quantity in QUANTITIES}
    for step, bias in enumerate(vbs):
        names, data = read_raw(folder / f"sweep_{step}.raw")
        column = {name: number for number, name in enumerate(names)}

        def vector(name):
            if name not in column:
                raise GmidError(f"{folder}: sweep_{step}.raw holds no {name}")
            return data[:, column[name]]

        # Points run with VGS fastest, then VDS
        if data.shape[0] != len(vgs) * len(vds):
            raise GmidError(f"{folder}: sweep_{step}.raw has {data.shape[0]} points,"
                            f" {len(vgs) * len(vds)} expected")
        check_bias(folder, "VGS", sign * vector("v(g)"), numpy.tile(vgs, len(vds)))
        check_bias(folder, "VDS", sign * vector("v(d)"), numpy.repeat(vds, len(vgs)))
        check_bias(folder, "VBS", vector("v(b)"), numpy.full(data.shape[0], bias))

        for index in range(len(lengths)):
            parts = {name: vector(f"{inner(device, index)}[{name}]").reshape(len(vds), len(vgs)).T
                     for name in OPERATING}
            for quantity, block in formed(parts).items():
                values[quantity][index, :, :, step] = block

    # Raw files are large and read, so only the deck and log stay behind
    for step in range(len(vbs)):
        (folder / f"sweep_{step}.raw").unlink()

    for quantity, block in values.items():
        if not numpy.isfinite(block).all():
            raise GmidError(f"{folder}: {device} {quantity} is not finite everywhere")
    if not (values["id"] > 0).all():
        raise GmidError(f"{folder}: {device} drain current is not positive everywhere")
    return axes, values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

class Table:
    """gm/ID data of both devices at one corner, with linear lookup inside the grid."""

    def __init__(self, corner, temp, width_um, fingers, devices, source="table"):
        self.corner   = str(corner)
        self.temp     = float(temp)
        self.width_um = float(width_um)
        self.fingers  = int(fingers) if float(fingers).is_integer() else 0
        self.source   = str(source)
        self.devices  = {}
        if set(devices) != set(DEVICES):
            raise GmidError(f"{source}: holds devices {sorted(devices)}, not {sorted(DEVICES)}")
        if not (math.isfinite(self.width_um) and self.width_um > 0 and self.fingers >= 1):
            raise GmidError(f"{source}: width {width_um} um in {fingers} fingers is not a device")
        for device, (axes, values) in devices.items():
            axes = tuple(numpy.asarray(axis, dtype=float) for axis in axes)
            if len(axes) != len(AXES):
                raise GmidError(f"{source}: {device} has {len(axes)} axes, not {len(AXES)}")
            for name, axis in zip(AXES, axes):
                if axis.ndim != 1 or len(axis) < 2 or not numpy.isfinite(axis).all() \
                        or not (numpy.diff(axis) > 0).all():
                    raise GmidError(f"{source}: {device} {name} axis is not two or more rising numbers")
            shape = tuple(len(axis) for axis in axes)
            checked = {}
            for quantity in QUANTITIES:
                if quantity not in values:
                    raise GmidError(f"{source}: {device} has no {quantity}")
                block = numpy.asarray(values[quantity], dtype=float)
                if block.shape != shape:
                    raise GmidError(f"{source}: {device} {quantity} has shape {block.shape}, the axes give {shape}")
                if not numpy.isfinite(block).all():
                    raise GmidError(f"{source}: {device} {quantity} is not finite everywhere")
                checked[quantity] = block
            self.devices[device] = (axes, checked)

    # ------------------------------------------------------------------------
    # Lookup
    # ------------------------------------------------------------------------

    def axis(self, device, name):
        axes, _ = self._device(device)
        if name not in AXES:
            raise GmidError(f"{self.source}: no axis {name!r}, only {', '.join(AXES)}")
        return axes[AXES.index(name)].copy()

    def lookup(self, device, quantity, *, l, vgs, vds, vbs):
        """Quantity at a bias, linear in each of the four axes; arrays broadcast."""
        axes, values = self._device(device)
        if quantity not in values:
            raise GmidError(f"{self.source}: no quantity {quantity!r}, only {', '.join(QUANTITIES)}")
        points = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (l, vgs, vds, vbs)))
        scalar = points[0].ndim == 0

        lower, weight = [], []
        for name, axis, point in zip(AXES, axes, points):
            outside = ~((point >= axis[0]) & (point <= axis[-1]))
            if outside.any():
                bad = point[outside].flat[0]
                raise GmidError(f"{self.source}: {device} {name} = {bad:g} is outside the table,"
                                f" {axis[0]:g} to {axis[-1]:g}")
            index = numpy.clip(numpy.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            lower.append(index)
            weight.append((point - axis[index]) / (axis[index + 1] - axis[index]))

        block, result = values[quantity], numpy.zeros(points[0].shape)
        for vertex in range(16):
            bits = [(vertex >> place) & 1 for place in range(4)]
            share = numpy.ones(points[0].shape)
            for bit, fraction in zip(bits, weight):
                share = share * (fraction if bit else 1.0 - fraction)
            result = result + share * block[tuple(index + bit for index, bit in zip(lower, bits))]
        return float(result) if scalar else result

    def _device(self, device):
        if device not in self.devices:
            raise GmidError(f"{self.source}: no device {device!r}, only {', '.join(DEVICES)}")
        return self.devices[device]

    # ------------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        path = Path(path)
        if path.suffix == ".npz":
            return cls._load_npz(path)
        if path.suffix == ".txt":
            return cls._load_text(path)
        raise GmidError(f"{path}: a table is a .npz or a .txt file")

    def save(self, path):
        """Compressed NumPy file, written under a temporary name and then moved into place."""
        path = Path(path)
        arrays = {"format": numpy.array(FORMAT), "about": numpy.array(ABOUT), "corner": numpy.array(self.corner),
                  "temp": numpy.array(self.temp), "width_um": numpy.array(self.width_um),
                  "fingers": numpy.array(self.fingers)}
        for device, (axes, values) in self.devices.items():
            arrays.update({f"{device}.{name}": axis for name, axis in zip(AXES, axes)})
            arrays.update({f"{device}.{quantity}": block for quantity, block in values.items()})
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".part")
        with open(partial, "wb") as file:
            numpy.savez_compressed(file, **arrays)
        os.replace(partial, path)
        return path

    @classmethod
    def _load_npz(cls, path):
        try:
            with numpy.load(path, allow_pickle=False) as archive:
                content = {key: archive[key] for key in archive.files}
        except FileNotFoundError:
            raise GmidError(f"{path}: no such table") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise GmidError(f"{path}: not a readable gm/ID table ({error})") from None

        def field(key):
            if key not in content:
                raise GmidError(f"{path}: no {key} in the table")
            return content[key]

        if str(field("format")) != FORMAT:
            raise GmidError(f"{path}: format {str(field('format'))!r}, not {FORMAT!r}")
        devices = {}
        for device in DEVICES:
            axes = [field(f"{device}.{name}") for name in AXES]
            devices[device] = (axes, {quantity: field(f"{device}.{quantity}") for quantity in QUANTITIES})
        try:
            return cls(str(field("corner")), float(field("temp")), float(field("width_um")),
                       int(field("fingers")), devices, source=str(path))
        except (TypeError, ValueError) as error:
            raise GmidError(f"{path}: {error}") from None

    def write_text(self, path, generator):
        """Plain-text table, one row per grid point, after a first line naming its generator."""
        lines = [generator, *(f"# {sentence}." for sentence in ABOUT.rstrip(".").split(". "))]
        lines += [f"{'format':<10}{FORMAT}", f"{'corner':<10}{self.corner}", f"{'temp':<10}{self.temp!r}",
                  f"{'width_um':<10}{self.width_um!r}", f"{'fingers':<10}{self.fingers}"]
        for device, (axes, _) in self.devices.items():
            for name, axis in zip(AXES, axes):
                lines.append(f"{device + '.' + name:<10}" + " ".join(repr(float(value)) for value in axis))
        lines.append(f"{'columns':<10}" + " ".join(COLUMNS))
        for device, (axes, values) in self.devices.items():
            for index in numpy.ndindex(*(len(axis) for axis in axes)):
                place = [repr(float(axis[i])) for axis, i in zip(axes, index)]
                numbers = [format(values[quantity][index], ".10g") for quantity in QUANTITIES]
                lines.append(" ".join([device, *place, *numbers]))
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    @classmethod
    def _load_text(cls, path):
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise GmidError(f"{path}: no such table") from None
        except (OSError, UnicodeDecodeError) as error:
            raise GmidError(f"{path}: cannot be read ({error})") from None

        header, rows, place = {}, [], None
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if place is not None:
                rows.append((number, words))
            elif words[0] == "columns":
                if tuple(words[1:]) != COLUMNS:
                    raise GmidError(f"{path}:{number}: columns are not {' '.join(COLUMNS)}")
                place = number
            elif words[0] in header:
                raise GmidError(f"{path}:{number}: a second {words[0]} line")
            else:
                header[words[0]] = (number, words[1:])
        if place is None:
            raise GmidError(f"{path}: no columns line, so no rows")

        def field(key, count=1):
            if key not in header:
                raise GmidError(f"{path}: no {key} line")
            number, words = header[key]
            if count and len(words) != count:
                raise GmidError(f"{path}:{number}: {key} takes {count} value(s)")
            return number, words

        known = {"format", "corner", "temp", "width_um", "fingers"} | {f"{d}.{a}" for d in DEVICES for a in AXES}
        for key, (number, _) in header.items():
            if key not in known:
                raise GmidError(f"{path}:{number}: unknown line {key!r}")
        if " ".join(field("format", 0)[1]) != FORMAT:
            raise GmidError(f"{path}: format is not {FORMAT!r}")

        def numbers(number, words):
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise GmidError(f"{path}:{number}: {' '.join(words)!r} is not all numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise GmidError(f"{path}:{number}: not finite")
            return values

        axes, positions, values, filled = {}, {}, {}, {}
        for device in DEVICES:
            axes[device] = [numbers(*field(f"{device}.{name}", 0)) for name in AXES]
            positions[device] = [{value: index for index, value in enumerate(axis)} for axis in axes[device]]
            shape = tuple(len(axis) for axis in axes[device])
            values[device] = {quantity: numpy.full(shape, numpy.nan) for quantity in QUANTITIES}
            filled[device] = numpy.zeros(shape, dtype=bool)

        for number, words in rows:
            if len(words) != len(COLUMNS):
                raise GmidError(f"{path}:{number}: {len(words)} fields, not {len(COLUMNS)}")
            device = words[0]
            if device not in DEVICES:
                raise GmidError(f"{path}:{number}: no device {device!r}")
            figures = numbers(number, words[1:])
            try:
                index = tuple(lookup[value] for lookup, value in zip(positions[device], figures[:len(AXES)]))
            except KeyError as missing:
                raise GmidError(f"{path}:{number}: {missing.args[0]!r} is not on the {device} grid") from None
            if filled[device][index]:
                raise GmidError(f"{path}:{number}: a second row for the same {device} grid point")
            filled[device][index] = True
            for quantity, value in zip(QUANTITIES, figures[len(AXES):]):
                values[device][quantity][index] = value

        for device in DEVICES:
            if not filled[device].all():
                raise GmidError(f"{path}: {device} has rows for {int(filled[device].sum())} of"
                                f" {filled[device].size} grid points")
        try:
            temp = numbers(*field("temp"))[0]
            width = numbers(*field("width_um"))[0]
            fingers = int(field("fingers")[1][0])
        except ValueError:
            raise GmidError(f"{path}: fingers is not a whole number") from None
        return cls(field("corner")[1][0], temp, width, fingers,
                   {device: (axes[device], values[device]) for device in DEVICES}, source=str(path))


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(corner_list, output=OUTPUT, jobs=JOBS, grid=None, report=print):
    """Sweep both devices at every corner, at most jobs ngspice runs at a time; a .npz per corner."""
    grid = grid or FULL
    output = Path(output)
    names = [corner.name for corner in corner_list]
    if not names:
        raise GmidError("no corners to sweep")
    if len(set(names)) != len(names):
        raise GmidError(f"a corner is named twice in {', '.join(names)}")
    if jobs < 1:
        raise GmidError(f"--jobs {jobs} leaves no worker")

    done, written = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, corner, device, output / "run" / f"{corner.name}_{device}", grid):
                   (corner, device) for corner in corner_list for device in DEVICES}
        try:
            for future in concurrent.futures.as_completed(futures):
                corner, device = futures[future]
                done.setdefault(corner.name, {})[device] = future.result()
                if len(done[corner.name]) == len(DEVICES):
                    table = Table(corner.name, corner.temp, WIDTH_UM, FINGERS, done.pop(corner.name),
                                  source=str(output / f"{corner.name}.npz"))
                    written[corner.name] = table.save(output / f"{corner.name}.npz")
                    report(f"{corner.name:<10} {written[corner.name]}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [written[name] for name in names]


def sweep_table(corner, folder, grid, jobs=JOBS):
    """A Table of one corner without writing it, for tests and the small table."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {device: pool.submit(sweep, corner, device, Path(folder) / f"{corner.name}_{device}", grid)
                   for device in DEVICES}
        devices = {device: future.result() for device, future in futures.items()}
    return Table(corner.name, corner.temp, WIDTH_UM, FINGERS, devices, source=str(folder))


def write_small(path=SMALL_TABLE, folder=OUTPUT / "run" / "small"):
    table = sweep_table(corners.parse("tt"), folder, SMALL)
    return table.write_text(path, f"# Generated by segnest.sizing.gmid.write_small from ngspice: {SMALL_COMMAND}")


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def spec_corners(path):
    """Corners of the specification, read by the specification reader with all its checks."""
    try:
        return list(specification.load(path).corners)
    except specification.SpecError as error:
        raise GmidError(str(error)) from None


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def describe(parser):
    parser.add_argument("spec", metavar="SPEC", help="TOML specification whose corners list names the corners")
    parser.add_argument("-o", "--output", default=str(OUTPUT), help=f"folder of the tables (default {OUTPUT})")
    batch.add_jobs_argument(parser)


def command(arguments):
    start = time.monotonic()
    try:
        corner_list = spec_corners(arguments.spec)
        build(corner_list, arguments.output, arguments.jobs, report=lambda line: print(line, flush=True))
    except (GmidError, OSError) as error:
        print(f"segnest gmid: {error}", file=sys.stderr)
        return 1
    print(f"{len(corner_list)} corners in {time.monotonic() - start:.1f} s")
    return 0
