# ============================================================================
# test_h4_imports.py   Product modules load without the damping study
# ============================================================================
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import segnest.sizing
import segnest.spice

ROOT  = Path(__file__).resolve().parent.parent
STUDY = "segnest.compensation"

SINGLE = ("segnest.spec", "segnest.render", "segnest.evaluate", "segnest.montecarlo", "segnest.linear",
          "segnest.progress")


def package_modules(package):
    return [package.__name__, *(info.name for info in pkgutil.walk_packages(package.__path__, f"{package.__name__}."))]


PRODUCT = sorted({*package_modules(segnest.sizing), *package_modules(segnest.spice), *SINGLE})


def loaded_after(module):
    """Whether the damping study is in sys.modules of a fresh interpreter that imported module."""
    probe = f"import importlib, sys; importlib.import_module({module!r}); print({STUDY!r} in sys.modules)"
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() in ("True", "False"), done.stdout
    return done.stdout.strip() == "True"


def test_every_product_package_is_walked():
    assert {"segnest.sizing.equations", "segnest.sizing.sample", "segnest.sizing.routh",
            "segnest.spice.batch", "segnest.spice.runner", *SINGLE} <= set(PRODUCT)
    assert STUDY not in PRODUCT


@pytest.mark.parametrize("module", PRODUCT)
def test_product_module_does_not_load_the_study(module):
    assert not loaded_after(module)


def test_probe_sees_the_study_when_it_is_imported():
    assert loaded_after(STUDY)
