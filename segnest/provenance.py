# ============================================================================
# provenance.py   Commit and tool versions of a generated report
# ============================================================================
import importlib.metadata
import platform
import re
import subprocess
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PACKAGES = ("numpy", "scipy", "sympy", "pydantic", "jinja2")

# Every report opens its run line with this, so a comparison of two runs can leave it out.
PREFIX   = "Run at commit"

# Folder of the committed reports, relative to the root
GENERATED = "reports"


class ProvenanceError(RuntimeError):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when the working tree differs from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, cwd=root)
    except FileNotFoundError:
        raise ProvenanceError("git is not on PATH, so the commit of this run cannot be named") from None
    name = done.stdout.strip()
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,40}", name):
        raise ProvenanceError("git cannot name the commit of this run")

    # The reports are outputs of these runs, so a report already rewritten in the tree is no change of the inputs.
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":(exclude){GENERATED}"], capture_output=True, text=True, cwd=root)
    if changes.returncode != 0:
        raise ProvenanceError("git cannot tell whether the working tree has changes")
    return f"{name} plus uncommitted changes" if changes.stdout.strip() else name


def ngspice():
    """The version line ngspice prints, such as ngspice-45."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise ProvenanceError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise ProvenanceError("ngspice -v printed no version")
    return found[0]


def versions(packages=PACKAGES, simulator=True):
    shown = [ngspice()] if simulator else []
    shown.append(f"Python {platform.python_version()}")
    for package in packages:
        try:
            shown.append(f"{package} {importlib.metadata.version(package)}")
        except importlib.metadata.PackageNotFoundError:
            raise ProvenanceError(f"{package} is not installed") from None
    return shown


def line(packages=PACKAGES, simulator=True, root=ROOT):
    """One sentence naming the commit and the tools of this run."""
    return f"{PREFIX} {commit(root)}, with {', '.join(versions(packages, simulator))}."


def checked(run):
    """The run line, unless it is not one line opening with the prefix."""
    if not isinstance(run, str) or not run.startswith(PREFIX) or "\n" in run or "\r" in run:
        raise ProvenanceError(f"the run line {run!r} is not one line starting with {PREFIX!r}")
    return run


def without_run(text):
    """A report with its run line taken out, for comparing two runs of the same sources."""
    return "\n".join(row for row in text.splitlines() if not row.startswith(PREFIX)) + "\n"
