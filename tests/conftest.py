# --------------------------------------------------------------------------------------------------
# conftest.py: shared set-up: root on sys.path, cases, generator, layout scripts as modules
# --------------------------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load_layout(name):
    """A script of layout/ as a module (layout/ is no package)."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    keep, sys.dont_write_bytecode = sys.dont_write_bytecode, True  # no __pycache__ in cases/
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = keep
    return module


@pytest.fixture(scope="session")
def mc():
    """The case generator, for its constants and closed-form waveforms."""
    return _load_generator()


@pytest.fixture(scope="session")
def cases():
    return CASES
