"""Every test needs the kit: PDK_ROOT must name the folder that holds ihp-sg13g2 (a check that
can't run fails, it never skips)."""
import os

import pytest


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    os.environ["PDK"] = "ihp-sg13g2"


# pytest.approx also passes anything within 1e-12 absolute, a picosecond or a picofarad in SI
# units, which would let most of these comparisons through. Here it is relative only, unless a
# test gives abs; a test that gives abs alone is held to abs alone, as in pytest itself (a
# relative 1e-6 added to abs=1e-13 let a wrong series term through at ln x near -7).
_approx = pytest.approx


def _relative(expected, rel=None, abs=None, nan_ok=False):
    if rel is None:
        rel = 0.0 if abs is not None else 1e-6
    return _approx(expected, rel=rel, abs=0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = _relative
