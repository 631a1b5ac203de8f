"""Every test needs the kit: PDK_ROOT must name the folder that holds ihp-sg13g2 (a check that
can't run fails, it never skips)."""
import os

import pytest


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    os.environ["PDK"] = "ihp-sg13g2"
