# ============================================================================
# render.py   Sized netlist from a sizes file and a template
# ============================================================================
import math
import os
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import jinja2

from segnest.block import PORTS

TEMPLATES       = Path(__file__).resolve().parent / "templates"
TEMPLATE_FOLDER = "segnest/templates"

# ----------------------------------------------------------------------------
# Device rules
# ----------------------------------------------------------------------------
SIZES = {
    "nmos": ("w", "l", "ng"),
    "pmos": ("w", "l", "ng"),
    "cmim": ("w", "l"),
    "rppd": ("w", "l"),
}
MOS             = ("nmos", "pmos")
FINGER_WIDTH_UM = (Decimal("0.15"), Decimal("10"))
LENGTH_UM       = (Decimal("0.13"), Decimal("10"))

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class RenderError(Exception):
    pass


def shown(path):
    """Path as written in messages and in the header, never a machine path."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def number(value):
    return format(Decimal(value).normalize(), "f")


def micron(value):
    return number(value) + "u"


def column(text, width):
    return str(text).ljust(width - 1) + " "


def parameter(sizes, key):
    return f"{sizes['name']}_{key}"


def sized(sizes):
    """Size keywords of a device line, each a reference to its .param."""
    return "".join(column(f"{key}={{{parameter(sizes, key)}}}", 12) for key in SIZES[sizes["type"]]).rstrip()


def parameter_lines(devices):
    """One .param line per device, in the order of the sizes file, values in columns."""
    lines = []
    for sizes in devices.values():
        words = []
        for key in SIZES[sizes["type"]]:
            value = sizes[key] if key == "ng" else micron(sizes[key])
            words.append(column(f"{parameter(sizes, key)}={value}", 14))
        lines.append(".param " + "".join(words).rstrip())
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------
def read_toml(path, name, error_class):
    """The table of a TOML file; error_class names the file for a missing, unreadable or garbled one."""
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise error_class(f"{name}: no such file") from None
    except OSError as error:
        raise error_class(f"{name}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{name}: not valid TOML ({error})") from None


def read_sizes(path):
    name = shown(path)
    data = read_toml(path, name, RenderError)

    errors = []
    for key in data:
        if key not in ("cell", "topology", "device"):
            errors.append(f"{name}: unknown key '{key}'")
    for key in ("cell", "topology"):
        value = data.get(key)
        if value is None:
            errors.append(f"{name}: no {key}")
        elif not isinstance(value, str) or not NAME.fullmatch(value):
            errors.append(f"{name}: {key} {value!r} is not a plain name")

    devices = {}
    table = data.get("device")
    if not isinstance(table, dict) or not table:
        errors.append(f"{name}: no [device.NAME] tables")
        table = {}
    for device, entry in table.items():
        checked = check_device(entry, f"{name}: device {device}", errors)
        if not NAME.fullmatch(device):
            errors.append(f"{name}: device {device}: not a plain name")
        elif checked is not None:
            devices[device] = checked
            checked["name"] = device

    if errors:
        raise RenderError("\n".join(errors))
    return data["cell"], data["topology"], devices


def check_device(entry, where, errors):
    if not isinstance(entry, dict):
        errors.append(f"{where}: not a table")
        return None
    kind = entry.get("type")
    if kind is None:
        errors.append(f"{where}: no type")
        return None
    if kind not in SIZES:
        errors.append(f"{where}: unknown type {kind!r}, not one of "
                      + ", ".join(SIZES))
        return None

    count = len(errors)
    for key in entry:
        if key != "type" and key not in SIZES[kind]:
            errors.append(f"{where}: unknown key '{key}' for type {kind}")
    sizes = {"type": kind}
    for key in SIZES[kind]:
        value = entry.get(key)
        if value is None:
            errors.append(f"{where}: missing size {key}")
        elif key == "ng":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                errors.append(f"{where}: ng {value!r} is not a positive integer")
            else:
                sizes[key] = value
        elif (isinstance(value, bool) or not isinstance(value, (int, float))
              or not math.isfinite(value) or value <= 0):
            errors.append(f"{where}: {key} {value!r} is not a positive number")
        else:
            sizes[key] = Decimal(repr(value))
    if len(errors) > count:
        return None

    # Divide in decimal, so a finger of exactly 0.15 um is not lost to float rounding.
    if kind in MOS:
        finger = sizes["w"] / sizes["ng"]
        low, high = FINGER_WIDTH_UM
        if not low <= finger <= high:
            errors.append(f"{where}: finger width {number(finger)} um (w {number(sizes['w'])} um"
                          f" over ng {sizes['ng']}) is outside {number(low)} um to {number(high)} um")
        low, high = LENGTH_UM
        if not low <= sizes["l"] <= high:
            errors.append(f"{where}: length {number(sizes['l'])} um is outside"
                          f" {number(low)} um to {number(high)} um")
    return sizes


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(path):
    name = shown(path)
    cell, topology, devices = read_sizes(path)

    template_name = f"{topology}.spice.j2"
    template_path = f"{TEMPLATE_FOLDER}/{template_name}"
    if not (TEMPLATES / template_name).is_file():
        raise RenderError(f"{name}: topology {topology!r} has no template"
                          f" ({template_path} does not exist)")

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    environment.filters["um"] = micron
    environment.filters["column"] = column
    environment.filters["sized"] = sized

    used = set()

    def device(device_name, kind):
        sizes = devices.get(device_name)
        if sizes is None:
            raise RenderError(f"{name}: device {device_name}: missing, the {topology}"
                              f" template needs it as {kind}")
        if sizes["type"] != kind:
            raise RenderError(f"{name}: device {device_name}: type {sizes['type']},"
                              f" the {topology} template needs it as {kind}")
        used.add(device_name)
        return sizes

    try:
        body = environment.get_template(template_name).render(cell=cell, device=device, ports=" ".join(PORTS),
                                                              params=parameter_lines(devices))
    except jinja2.TemplateError as error:
        raise RenderError(f"{template_path}: {error}") from None

    unused = sorted(set(devices) - used)
    if unused:
        raise RenderError("\n".join(f"{name}: device {device_name}: unknown, the {topology}"
                                    f" template has no such device" for device_name in unused))

    header = f"* Generated by segnest render from {template_path} and {name}, do not edit\n"
    return header + body


def write(text, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so a failed write never leaves half a netlist.
    # Each write takes a partial name of its own with O_EXCL, because two writes to one
    # target that shared a name could rename or truncate each other's file.
    tries = 100
    for attempt in range(tries):
        partial = output.with_name(f"{output.name}.{os.urandom(4).hex()}.partial")
        try:
            descriptor = os.open(partial, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
        except FileExistsError:
            if attempt + 1 == tries:
                raise
            continue
        os.close(descriptor)
        break

    # Remove the partial file only on failure, since after the rename its name is free
    # for another write to take.
    try:
        partial.write_text(text)
        os.replace(partial, output)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def describe(parser):
    parser.add_argument("sizes", help="sizes file (TOML)")
    parser.add_argument("-o", "--output", help="netlist to write (default: standard output)")


def command(arguments):
    try:
        text = render(arguments.sizes)
        if arguments.output:
            write(text, arguments.output)
        else:
            sys.stdout.write(text)
    except RenderError as error:
        for line in str(error).splitlines():
            print(f"segnest render: error: {line}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"segnest render: error: {arguments.output}: cannot be written ({error.strerror})",
              file=sys.stderr)
        return 1
    return 0
