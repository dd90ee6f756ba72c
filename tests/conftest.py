import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epitile.describe import build, load  # noqa: E402
from epitile.kit import Kit  # noqa: E402

CELL_FILES = sorted((ROOT / "cells").glob("*.py"))
CASES = ROOT / "tests" / "cases"


def bench_script(name):
    """A script of benches/ loaded as a module, since benches/ is no package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def placements(kit):
    return {cell["name"]: build(cell, kit) for path in CELL_FILES for cell in load(path, kit)}


@pytest.fixture(scope="session")
def ring_description(kit):
    return load(ROOT / "cells" / "ring_tdc.py", kit)[0]


def built(cell, kit):
    """A cell built from the project root, where its plan's paths start."""
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return build(cell, kit)
    finally:
        os.chdir(here)
