# ============================================================================
# spec.py   Amplifier specification read from a TOML file
# ============================================================================
import os
import re
from dataclasses import replace
from pathlib import Path
from typing import Annotated, Optional

from pydantic import (BaseModel, ConfigDict, Field, PlainValidator, StrictBool, StrictInt, StrictStr,
                      ValidationError, field_validator, model_validator)

from segnest import block, units
from segnest.render import RenderError, read_sizes, read_toml
from segnest.spice import batch, runner
from segnest.corners import VDD, VDD_MAX, VDD_MIN, Corner, CornerError, parse

KIT        = runner.KIT
TOPOLOGIES = ("nmc", "nmcnr", "rnmc", "proposed")
STATISTICS = ("sigma",)
BELOW_ONE  = ("m", "mil", "u", "n", "p", "f")
SAMPLED    = "offset.vos_mv"
COMP       = "comp.cc_total_pf"
AREA       = "area_um2"

# On-chip loads from a fraction of a pF to about a nF. A load in farads without a scale (cl = 10)
# or with micro written for pico lands outside.
CL_MIN     = 100e-15
CL_MAX     = 1e-9

# Below 100 nA the off-state leakage of a mirror device, up to 1 nA per um of width at 1.2 V (SG13G2
# Process Specification, section 2.1), is no longer small beside the bias. The upper end is kept at
# 1 mA so that milli written for micro lands outside.
IBIAS_MIN  = 100e-9
IBIAS_MAX  = 1e-3

NAME   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
FIGURE = re.compile(r"([a-z][a-z0-9_]*)\.([a-z][a-z0-9_]*)")

# ----------------------------------------------------------------------------
# Figure units
# ----------------------------------------------------------------------------
# Suffix of a figure name, the unit name a SPICE string may carry, the size of the figure's unit
# in SI, the range of a limit in that unit and the unit as shown. A slew rate string is in V/s and
# carries no unit name, so "5MEG" reads as 5 V/us. Area and percent limits are plain numbers only
# (no string), because an SI prefix does not square and a percentage has no SPICE form.
#
# The ranges hold any amplifier this kit can make, from 100 nA of bias into 1 nF to a fast cell
# into 100 fF. A limit written in SI base units (5e6 for a 5 MHz ugf) lands outside every range
# except those of the level and percent figures. A gain written as a ratio above 200 lands
# outside the dB range, and a margin cannot exceed half a turn.
FIGURE_UNITS = {
    #              string  size    low     high     shown
    "_v_per_us": ("",     1e6,    1e-5,   1e4,     "V/us"),
    "_db":       ("db",   1.0,    -200.0, 200.0,   "dB"),
    "_deg":      ("deg",  1.0,    -180.0, 180.0,   "deg"),
    "_mhz":      ("hz",   1e6,    1e-4,   1e4,     "MHz"),
    "_ua":       ("a",    1e-6,   1e-2,   1e5,     "uA"),
    "_pf":       ("f",    1e-12,  1e-3,   1e3,     "pF"),
    "_mv":       ("v",    1e-3,   1e-2,   1e3,     "mV"),
    "_uv":       ("v",    1e-6,   1e-2,   1e4,     "uV"),
    "_nv":       ("v",    1e-9,   1e-1,   1e5,     "nV/rtHz"),
    "_ns":       ("s",    1e-9,   1e-2,   1e7,     "ns"),
    "_v":        ("v",    1.0,    0.0,    VDD_MAX, "V"),
    "_um2":      (None,   1.0,    1.0,    1e7,     "um2"),
    "_pct":      (None,   1.0,    0.0,    100.0,   "%"),
}


class SpecError(ValueError):
    pass


def suffix(figure):
    for ending in FIGURE_UNITS:
        if figure.endswith(ending):
            return ending
    raise ValueError(f"{figure!r} does not end in a known unit ({', '.join(FIGURE_UNITS)})")


def si(value, unit):
    """SI value of a number or SPICE string, with the scale and unit name the string carries."""
    number = units.spice_number(value)
    if not isinstance(value, str):
        return number, None, None

    text = value.strip()
    match = units.NUMBER.fullmatch(text.lower())
    scale, name = match[2], match[3]
    if scale and name and scale + name in units.UNITS:
        scale, name = None, scale + name

    # SPICE reads M as milli and F as femto. Refuse the capitals so that "5MHz" and "3F" cannot
    # slip through as 5 mHz and 3 fF.
    if scale == "m" and text[match.start(2)] == "M":
        raise ValueError(f"{value!r}: M is milli in SPICE, write MEG for mega or m for milli")
    if scale == "f" and text[match.start(2)] == "F":
        raise ValueError(f"{value!r}: F is femto in SPICE, write f for femto")
    if name and name != unit:
        wanted = f"unit {unit!r} or none" if unit else "no unit name"
        raise ValueError(f"{value!r}: unit {name!r} does not fit, expected {wanted}")
    return float(f"{number:.12g}"), scale, name


def quantity(value, unit):
    """A value in SI with the prefix that keeps it at 1 or above, as in 100 fF or 10 uF."""
    for prefix, size in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= size:
            return f"{value / size:.4g} {prefix}{unit}"
    return f"{value:g} {unit}"


def within(value, low, high, shown):
    if not low <= value <= high:
        raise ValueError(f"{shown(value)} is outside the accepted {shown(low)} to {shown(high)}")
    return value


def in_figure_unit(value, figure):
    ending = suffix(figure)
    unit, size, low, high, shown = FIGURE_UNITS[ending]
    if value is None:
        return None

    if not isinstance(value, str):
        number = units.spice_number(value)
    elif unit is None:
        raise ValueError(f"{value!r}: a {ending[1:]} limit is written as a plain number")
    else:
        number, scale, name = si(value, unit)
        if size != 1.0 and not (scale or name):
            raise ValueError(f"{value!r} would read as SI without a scale, write it as a plain number"
                             f" in {ending[1:]} or add a scale")

        # A frequency limit below 1 Hz is always a slip for mega, as in "5mhz", so small scales are refused.
        if ending == "_mhz" and scale in BELOW_ONE:
            raise ValueError(f"{value!r} reads as {number:g} Hz, write MEG for mega")

        # Round off the float noise of the scale, so "250u" gives 250.0 and not 249.99999999999997.
        number = float(f"{number / size:.12g}")

    return within(number, low, high, lambda limit: f"{limit:g} {shown}")


# ----------------------------------------------------------------------------
# Target row
# ----------------------------------------------------------------------------
def plain(value):
    if not NAME.fullmatch(value):
        raise ValueError(f"{value!r} is not a plain name")
    return value


class Target(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    name:      StrictStr
    figure:    StrictStr
    min:       Optional[float] = None
    max:       Optional[float] = None
    stretch:   StrictBool = False
    samples:   Optional[StrictInt] = None
    statistic: Optional[StrictStr] = None

    plain_name = field_validator("name")(plain)

    @field_validator("figure")
    @classmethod
    def known_figure(cls, value):
        if not FIGURE.fullmatch(value):
            raise ValueError(f"{value!r} is not of the form bench.figure_unit")
        suffix(value)
        return value

    @field_validator("min", "max", mode="before")
    @classmethod
    def limit_in_unit(cls, value, info):
        figure = info.data.get("figure")
        if figure is None and value is not None:
            # the figure's own error is reported, so only the number itself is checked
            return units.spice_number(value)
        return in_figure_unit(value, figure)

    @field_validator("samples", "statistic")
    @classmethod
    def offset_only(cls, value, info):
        if value is None:
            return value
        figure = info.data.get("figure")
        if figure is not None and not figure.startswith("offset."):
            raise ValueError("only the offset bench takes samples and a statistic")
        if info.field_name == "samples" and value < 2:
            raise ValueError(f"{value} samples, a sigma needs at least 2")
        if info.field_name == "statistic" and value not in STATISTICS:
            raise ValueError(f"{value!r} is not one of {', '.join(STATISTICS)}")
        return value

    @model_validator(mode="after")
    def one_limit(self):
        if (self.min is None) == (self.max is None):
            given = "both min and max are" if self.min is not None else "neither min nor max is"
            raise ValueError(f"{given} given, exactly one is needed")
        return self

    @model_validator(mode="after")
    def sampled_offset(self):
        if self.figure == SAMPLED and (self.samples is None or self.statistic is None):
            raise ValueError(f"{SAMPLED} is taken over mismatch samples, so it needs samples and statistic")
        return self

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def sense(self):
        return "min" if self.min is not None else "max"

    @property
    def limit(self):
        return self.min if self.min is not None else self.max

    def passes(self, value):
        return value >= self.limit if self.sense == "min" else value <= self.limit

    def margin(self, value):
        return value - self.limit if self.sense == "min" else self.limit - value


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------
def corner(name, info):
    if not isinstance(name, str):
        raise ValueError(f"{name!r} is not a corner name")
    return parse(name, info.data.get("vdd", VDD))


def sizes_path(value, folder):
    return Path(os.path.normpath(Path(folder) / value))


class Spec(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    name:     StrictStr
    kit:      StrictStr = Field(KIT, validate_default=True)
    topology: StrictStr
    sizes:    Path
    vdd:      float
    cl:       float = block.CL_F
    vcm:      float
    ibias:    float
    corners:  list[Annotated[Corner, PlainValidator(corner)]]
    targets:  list[Target] = Field(alias="target")

    plain_name = field_validator("name")(plain)

    @field_validator("kit")
    @classmethod
    def kit_present(cls, value):
        if value != KIT:
            raise ValueError(f"{value!r} is not supported, only {KIT}")
        if not runner.kit_root().is_dir():
            raise ValueError(f"{KIT} is not installed in {runner.kit_root().parent}")
        return value

    @field_validator("topology")
    @classmethod
    def known_topology(cls, value):
        if value not in TOPOLOGIES:
            raise ValueError(f"{value!r} is not one of {', '.join(TOPOLOGIES)}")
        return value

    @field_validator("sizes", mode="before")
    @classmethod
    def sizes_present(cls, value, info):
        if not isinstance(value, str):
            raise ValueError(f"{value!r} is not a path")
        path = sizes_path(value, (info.context or {}).get("folder", Path(".")))
        if not path.is_file():
            raise ValueError(f"{value!r}: no such file")
        try:
            read_sizes(path)
        except RenderError as error:
            raise ValueError(" ".join(str(error).splitlines())) from None
        return path

    @field_validator("vdd", "vcm", "cl", "ibias", mode="before")
    @classmethod
    def number(cls, value, info):
        unit = {"vdd": "v", "vcm": "v", "cl": "f", "ibias": "a"}[info.field_name]
        return si(value, unit)[0]

    @field_validator("vdd", "cl", "ibias")
    @classmethod
    def in_range(cls, value, info):
        unit, low, high = {"vdd":   ("V", VDD_MIN, VDD_MAX),
                           "cl":    ("F", CL_MIN, CL_MAX),
                           "ibias": ("A", IBIAS_MIN, IBIAS_MAX)}[info.field_name]
        if value <= 0:
            raise ValueError(f"{value:g} {unit} is not positive, the accepted range is {quantity(low, unit)}"
                             f" to {quantity(high, unit)}")
        return within(value, low, high, lambda number: quantity(number, unit))

    @field_validator("vcm")
    @classmethod
    def within_supply(cls, value, info):
        vdd = info.data.get("vdd")
        if value < 0 or (vdd is not None and value > vdd):
            raise ValueError(f"{value:g} V is outside 0 to vdd")
        return value

    @field_validator("corners")
    @classmethod
    def some_corners(cls, value):
        if not value:
            raise ValueError("no corners")
        return value

    @field_validator("targets")
    @classmethod
    def some_rows(cls, value):
        if not value:
            raise ValueError("no rows")
        return value


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def key(location):
    text = ""
    for part in location:
        if isinstance(part, int):
            text += f"[{part}]"
        else:
            text += f".{part}" if text else str(part)
    return text


def reason(error):
    if error["type"] == "value_error":
        return str(error["ctx"]["error"])
    if error["type"] == "extra_forbidden":
        return "unknown key"
    if error["type"] == "missing":
        return "missing"
    return f"{error['msg'].lower()}, not {error['input']!r}"


def supply(data):
    """The vdd of the raw table when it is a valid supply, else None."""
    try:
        value = si(data.get("vdd"), "v")[0]
    except ValueError:
        return None
    return value if VDD_MIN <= value <= VDD_MAX else None


def clashes(data):
    """Rows and corners given twice."""
    errors = []
    rows = data.get("target")
    if isinstance(rows, list):
        first = {}
        for index, row in enumerate(rows):
            name = row.get("name") if isinstance(row, dict) else None
            if not isinstance(name, str):
                continue
            if name in first:
                errors.append(f"target[{index}].name: {name!r} is given twice, first in target[{first[name]}]")
                continue
            first[name] = index

    # Corners are compared without their names, so tt and tt_typ count as one corner. A name without
    # a supply takes vdd, so the comparison waits for a valid vdd, whose own error is reported otherwise.
    names = data.get("corners")
    vdd = supply(data)
    if isinstance(names, list) and vdd is not None:
        first = {}
        for index, name in enumerate(names):
            try:
                conditions = replace(parse(name, vdd), name="")
            except CornerError:
                continue
            if conditions not in first:
                first[conditions] = index
            elif names[first[conditions]] == name:
                errors.append(f"corners[{index}]: {name!r} is given twice, first in corners[{first[conditions]}]")
            else:
                errors.append(f"corners[{index}]: {name!r} is the same corner as {names[first[conditions]]!r}"
                              f" in corners[{first[conditions]}]")
    return errors


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(topology, cell):
    """Every figure a row may ask for, as {"bench.figure": None, or the reason it does not apply}."""
    known = batch.known_figures(topology)
    shaped = isinstance(known, dict) and all(
        isinstance(figure, str) and (why is None or isinstance(why, str) and why.strip())
        for figure, why in known.items())
    if not shaped:
        raise SpecError(f"segnest.spice.batch.known_figures({topology!r}) gave {known!r},"
                        f" not a table of figures, each None or a reason")
    found = dict(known)
    found.setdefault(COMP, None)
    found.setdefault(SAMPLED, None)
    if cell is not None:
        found.setdefault(f"{cell}.{AREA}", None)
    return found


def sizes_cell(data, folder):
    """The cell of the sizes file, or None when the file is missing or unreadable (its own error is reported)."""
    value = data.get("sizes")
    if not isinstance(value, str):
        return None
    try:
        return read_sizes(sizes_path(value, folder))[0]
    except RenderError:
        return None


def figure_errors(data, folder):
    """Rows on a figure that no bench prints, or that does not apply to the topology."""
    topology = data.get("topology")
    rows = data.get("target")
    if not isinstance(topology, str) or topology not in TOPOLOGIES or not isinstance(rows, list):
        return []

    cell = sizes_cell(data, folder)
    try:
        known = figures(topology, cell)
    except SpecError as error:
        return [f"topology: {error}"]
    listed = ", ".join(sorted(figure for figure, why in known.items() if why is None))

    errors = []
    for index, row in enumerate(rows):
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str) or not FIGURE.fullmatch(figure) or not figure.endswith(tuple(FIGURE_UNITS)):
            continue
        if cell is None and figure.endswith(f".{AREA}"):
            continue
        where = f"target[{index}].figure: row {row.get('name')!r} asks for {figure!r}"
        if figure not in known:
            errors.append(f"{where}, which no bench prints for {topology}. The figures are {listed}")
        elif known[figure] is not None:
            errors.append(f"{where}, which does not apply to {topology} ({known[figure]})")
    return errors


def load(path):
    shown = Path(path).as_posix()
    data = read_toml(path, shown, SpecError)

    data.setdefault("name", Path(path).stem)
    folder = Path(path).parent
    errors = []
    try:
        spec = Spec.model_validate(data, context={"folder": folder})
    except ValidationError as failure:
        errors += [f"{key(error['loc'])}: {reason(error)}" for error in failure.errors()]
    errors += clashes(data)
    errors += figure_errors(data, folder)

    if errors:
        raise SpecError("\n".join(f"{shown}: {error}" for error in errors))
    return spec
