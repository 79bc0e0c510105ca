# ------------------------------------------------------------------------------
# conftest.py      shared fixtures of the egret tests
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from egret import tech


@pytest.fixture
def layout():
    fresh = kdb.Layout()
    fresh.dbu = tech.DBU
    return fresh


@pytest.fixture(scope="session")
def frames():
    from egret.cells import GENERATORS
    return {name: generator() for name, generator in sorted(GENERATORS.items())}
