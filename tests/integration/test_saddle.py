"""tau at foldscan_dlatch's saddle, against ngspice (about 3 s)"""

import pytest

from foldscan import cells, ngspice
from foldscan.latch import saddle
from foldscan.study import settings

pytestmark = pytest.mark.ngspice

# build/study/tt/foldscan_dlatch_hold.json: the hold loop's V_M at Q, and at 10 fF the direct tau
# of the hold study (foldscan/expfit.py: runs from V_M^newton up and down, each fitted on its own)
# and the model's tau
VM = 0.8810169539672841
TAU_DIRECT = 5.554410211920135e-11
TAU_MODEL = 5.572509279137768e-11


def test_saddle_tau_at_10ff_against_the_direct_runs(tt, tmp_path):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path)
    found = saddle.run(setup, 10e-15, VM, settings())
    assert found["node"] == "out"
    # a second simulation of the same growth: within 0.1 %, while the model's tau lies 0.32 % off
    assert found["tau"] == pytest.approx(TAU_DIRECT, rel=1e-3)
    assert abs(found["tau"] / TAU_MODEL - 1) > 2e-3
    assert found["halves"][0] == pytest.approx(found["halves"][1], rel=1e-3)
    # each run on its own: with Q falling the loop grows at the model's tau (55.70 ps here); with Q
    # rising the feedback gate's Vds changes sign and it grows 0.59 % faster (55.39 ps)
    assert found["tau_falling"] == pytest.approx(TAU_MODEL, rel=1e-3)
    assert found["tau_rising"] / TAU_MODEL - 1 < -4e-3
