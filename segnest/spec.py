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
from segnest.render import read_toml
from segnest.spice import runner
from segnest.corners import Corner, CornerError, parse

KIT        = runner.KIT
TOPOLOGIES = ("nmc", "nmcnr", "rnmc", "proposed")
BINDING    = ("a0", "ugf", "pm", "gm", "psrr_10k", "idd")
STATISTICS = ("sigma",)
BELOW_ONE  = ("m", "mil", "u", "n", "p", "f")

NAME   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
FIGURE = re.compile(r"([a-z][a-z0-9_]*)\.([a-z][a-z0-9_]*)")

# ----------------------------------------------------------------------------
# Figure units
# ----------------------------------------------------------------------------
# Suffix of a figure name, the unit name a SPICE string may carry, and the size of the
# figure's unit in SI. A slew rate string is in V/s and carries no unit name, so "5MEG"
# reads as 5 V/us. Area and percent limits are plain numbers only, because an SI prefix
# does not square and a percentage has no SPICE form.
FIGURE_UNITS = {
    "_v_per_us": ("",    1e6),
    "_db":       ("db",  1.0),
    "_deg":      ("deg", 1.0),
    "_mhz":      ("hz",  1e6),
    "_ua":       ("a",   1e-6),
    "_pf":       ("f",   1e-12),
    "_mv":       ("v",   1e-3),
    "_uv":       ("v",   1e-6),
    "_nv":       ("v",   1e-9),
    "_ns":       ("s",   1e-9),
    "_v":        ("v",   1.0),
    "_um2":      None,
    "_pct":      None,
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


def in_figure_unit(value, figure):
    ending = suffix(figure)
    if value is None:
        return None
    if not isinstance(value, str):
        return units.spice_number(value)
    if FIGURE_UNITS[ending] is None:
        raise ValueError(f"{value!r}: a {ending[1:]} limit is written as a plain number")

    unit, size = FIGURE_UNITS[ending]
    number, scale, name = si(value, unit)
    if size != 1.0 and not (scale or name):
        raise ValueError(f"{value!r} would read as SI without a scale, write it as a plain number"
                         f" in {ending[1:]} or add a scale")

    # A frequency limit below 1 Hz is always a slip for mega, as in "5mhz", so small scales are refused.
    if ending == "_mhz" and scale in BELOW_ONE:
        raise ValueError(f"{value!r} reads as {number:g} Hz, write MEG for mega")

    # Round off the float noise of the scale, so "250u" gives 250.0 and not 249.99999999999997.
    return float(f"{number / size:.12g}")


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
def corner(name):
    if not isinstance(name, str):
        raise ValueError(f"{name!r} is not a corner name")
    return parse(name)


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
        folder = (info.context or {}).get("folder", Path("."))
        path = Path(os.path.normpath(Path(folder) / value))
        if not path.is_file():
            raise ValueError(f"{value!r}: no such file")
        return path

    @field_validator("vdd", "vcm", "cl", "ibias", mode="before")
    @classmethod
    def number(cls, value, info):
        unit = {"vdd": "v", "vcm": "v", "cl": "f", "ibias": "a"}[info.field_name]
        return si(value, unit)[0]

    @field_validator("vdd", "cl", "ibias")
    @classmethod
    def positive(cls, value):
        if value <= 0:
            raise ValueError(f"{value:g} is not positive")
        return value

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


def clashes(data):
    """Rows and corners given twice, missing binding rows and binding rows marked stretch."""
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
            if name in BINDING and row.get("stretch") is True:
                errors.append(f"target[{index}].stretch: {name!r} is a binding row")
        errors += [f"target: binding row {name!r} is missing" for name in BINDING if name not in first]

    # Corners are compared without their names, so tt and tt_typ count as one corner.
    names = data.get("corners")
    if isinstance(names, list):
        first = {}
        for index, name in enumerate(names):
            try:
                conditions = replace(parse(name), name="")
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


def load(path):
    shown = Path(path).as_posix()
    data = read_toml(path, shown, SpecError)

    data.setdefault("name", Path(path).stem)
    errors = []
    try:
        spec = Spec.model_validate(data, context={"folder": Path(path).parent})
    except ValidationError as failure:
        errors += [f"{key(error['loc'])}: {reason(error)}" for error in failure.errors()]
    errors += clashes(data)

    if errors:
        raise SpecError("\n".join(f"{shown}: {error}" for error in errors))
    return spec
