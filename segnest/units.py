# ============================================================================
# units.py   SPICE numbers with scale suffixes
# ============================================================================
import math
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Unit names that may follow the scale, as in 10pF or 5MEGHz. Anything else is refused,
# although ngspice itself would ignore trailing letters.
UNITS = ("", "f", "h", "hz", "v", "a", "s", "ohm", "db", "deg", "w")

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)")


class UnitError(ValueError):
    pass


def spice_number(value):
    """A float from 12, 1.5e-6, '10p', '5MEG' or '2.2kohm'; UnitError for anything else."""
    if isinstance(value, bool):
        raise UnitError(f"{value!r} is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        text = value.strip().lower()
        match = NUMBER.fullmatch(text)
        if not match:
            raise UnitError(f"{value!r} is not a SPICE number")
        scale, unit = match[2], match[3]
        # "1f" is femto, but "1meg" must not read as milli followed by "eg"
        if scale and unit and (scale + unit) in UNITS:
            scale, unit = None, scale + unit
        if unit not in UNITS:
            raise UnitError(f"{value!r}: unit {unit!r} does not parse")
        number = float(match[1]) * SCALE.get(scale or "", 1.0)
    else:
        raise UnitError(f"{value!r} is not a number")
    if not math.isfinite(number):
        raise UnitError(f"{value!r} is not finite")
    return number
