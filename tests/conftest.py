"""Shared fixtures: the committed cases, the tt corner, and one cell's setup in a temporary build."""

from pathlib import Path

import pytest

from foldscan import cells, kit, ngspice

CASES = Path(__file__).parent / "cases"


# relative approx
def _relative_approx(expected, rel=None, abs=None, nan_ok=False, _approx=pytest.approx):
    if abs is None:
        abs, rel = 0.0, 1e-6 if rel is None else rel
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


# pytest.approx passes any two values within 1e-12 of each other, so a figure in picoseconds,
# femtofarads or femtocoulombs could be off by a factor of 4 unseen. Here it is relative (1e-6)
# unless a test names abs.
pytest.approx = _relative_approx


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
