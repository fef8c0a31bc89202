# ============================================================================
# runner.py   One ngspice run in its own folder
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice goes on after these and exits 0, so each is taken as a failed run.
ERROR  = re.compile(r"(?m)^\s*(Error|ERROR)\b|^\S+: no such command available in ngspice"
                    r"|^Warning from checkvalid: vector \S+ is not available"
                    r"|^\w+ simulation\(s\) aborted|^doAnalyses:")


class SpiceError(RuntimeError):
    pass


def kit_root():
    """The kit's folder, under PDK_ROOT or the machine's default /opt/pdk as in the Makefile."""
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT


def kit_spiceinit():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def check_folder(folder):
    """The folder, made if it is missing, once a file could be written in it; an error naming it otherwise."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise SpiceError(f"{folder}: not a folder, so nothing can be written in it")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise SpiceError(f"{folder}: cannot write in this folder ({error.strerror or error})") from None
    return folder


def prepare(folder, extra=()):
    """A run folder with the kit's .spiceinit, one thread per run and any extra lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_spiceinit()
    if not kit.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing: {kit}")
    text = kit.read_text()
    if not text.endswith("\n"):
        text += "\n"

    # One thread per ngspice run, because workers already fill the cores.
    lines = ["set num_threads=1", *extra]
    (folder / ".spiceinit").write_text(text + "\n".join(lines) + "\n")
    return folder


def run(deck, folder, name, extra=()):
    """Write deck as NAME.sp in folder, run ngspice in batch and return what it printed."""
    folder = prepare(folder, extra)
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{folder}: ngspice is not on PATH")
    (folder / f"{name}.sp").write_text(deck)

    # The kit's .spiceinit reads $PDK_ROOT, so the default that kit_root() falls back on is passed on too.
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    error = ERROR.search(text)
    # The pattern may match from a blank line above, so the first line with words is quoted.
    line = next((row.strip() for row in text[error.start():].splitlines() if row.strip()), None) if error else None
    if done.returncode != 0:
        reason = f": {line}" if line else ""
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode} on {name}.sp{reason}, see {name}.log")
    if error:
        raise SpiceError(f"{folder}: ngspice reported an error on {name}.sp: {line}")
    return done.stdout


def figures(text, names, where="ngspice"):
    """The value of each 'name = number' line for names; an error for one missing or unparsed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise SpiceError(f"{where}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: {match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: printed no {', '.join(missing)}")
    return found
