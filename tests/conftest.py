"""Shared fixtures: the committed cases, the tt corner, and one cell's setup in a temporary build."""

from pathlib import Path

import pytest

from foldscan import cells, kit, ngspice

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def tt():
    return kit.corner("tt")


@pytest.fixture(scope="session")
def schmitt6(tt, tmp_path_factory):
    """foldscan_schmitt6 at tt, its runs under a temporary build folder."""
    return ngspice.own_setup(cells.cell("foldscan_schmitt6"), tt, tmp_path_factory.mktemp("build"))
