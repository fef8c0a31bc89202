# ============================================================================
# corners.py   Process, passive and temperature corners of the kit
# ============================================================================
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
PASSIVES     = ("typ", "wcs", "bcs")
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
ROOM         = 27.0
VDD          = 1.2
VDD_MIN      = 1.08
VDD_MAX      = 1.65

# Supply of the sg13_lv devices. The SG13G2 Process Specification (Rev. 1.2) gives the thin-oxide NMOS
# and PMOS for a VGS of up to 1.65 V at 125 C (sections 2.1 and 2.2). The lower end is the nominal 1.2 V
# of its section 1 less the usual 10 % supply tolerance.

# Passives follow the transistors at the sign-off corners, so slow goes with worst case.
FOLLOW = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}

NAME = re.compile(r"(?P<process>[a-z]+)(?:_(?P<passives>typ|wcs|bcs))?(?:_(?P<temp>cold|hot))?"
                  r"(?:_(?P<vdd>\d+v\d+))?")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = VDD
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"corner {self.name}: the kit has no process corner {self.process!r}")
        for kind, value in (("res", self.res), ("cap", self.cap)):
            if value not in PASSIVES:
                raise CornerError(f"corner {self.name}: the kit has no {kind} corner {value!r}")
        number = isinstance(self.vdd, (int, float)) and not isinstance(self.vdd, bool)
        if not number or not VDD_MIN <= self.vdd <= VDD_MAX:
            raise CornerError(f"corner {self.name}: supply {self.vdd!r} V is outside the accepted {VDD_MIN:g} V to"
                              f" {VDD_MAX:g} V of the sg13_lv devices")

    def libraries(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}",
                f".lib cornerCAP.lib cap_{self.cap}",
                f".lib cornerRES.lib res_{self.res}"]

    def header(self):
        """Library and temperature lines for a deck at this corner."""
        return [*self.libraries(), f".temp {self.temp:g}"]


def parse(name, vdd=VDD):
    """Corner from its name: process, then passives, temperature and supply, e.g. ss_bcs_cold or ff_hot_1v14.

    A name without a supply takes vdd."""
    match = NAME.fullmatch(name) if isinstance(name, str) else None
    if not match or match["process"] not in PROCESSES:
        raise CornerError(f"corner {name!r} is not one the kit has (process {', '.join(PROCESSES)},"
                          f" then optionally _typ, _wcs or _bcs, _cold or _hot, and a supply such as _1v14)")
    process = match["process"]
    passives = match["passives"] or FOLLOW[process]
    temp = TEMPERATURES[match["temp"]] if match["temp"] else ROOM
    if match["vdd"]:
        vdd = float(match["vdd"].replace("v", "."))
    return Corner(name, process, temp, vdd, passives, passives)


def from_limits(path):
    """The [[corner]] entries of a signoff limits file, by name."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"))
    if not found:
        raise CornerError(f"{path}: no [[corner]] entries")
    return found
