"""A restart of foldscan_dlatch past its floor, against ngspice (about 15 s)"""

import math

import pytest

from foldscan import cells, ngspice
from foldscan.latch import restart
from foldscan.study import settings

pytestmark = pytest.mark.ngspice

# the study's sweep at 8.95062 fF, D rise (build/study/tt/foldscan_dlatch_skew.json): Tc, and the
# two deepest runs of the right side above fit_limit with their tr
SWEEP = {"tc": 3.4547504258921445e-11, "fit_limit": 1.0000000000000001e-20,
         "fits": {"right": {"t0": 1.9930096163345564e-10}},
         "runs": [{"side": "right", "delta": 1e-20, "kind": "sweep", "region": "metastable", "tr": 1.2713099448022297e-09},
                  {"side": "right", "delta": 3.1622776601683792e-20, "kind": "sweep", "region": "metastable",
                   "tr": 1.2095947772859997e-09},
                  {"side": "right", "delta": 1e-19, "kind": "sweep", "region": "metastable",
                   "tr": 1.1479624642520268e-09}]}
TAU = 53.6e-12  # the right side's fit


def test_restart_carries_the_right_side_past_its_deepest_run(tt, tmp_path):
    config = settings()
    config["restart"] |= {"steps": 30, "r": [1e-2], "tstop": 1.5e-9, "w_at": [], "stages": 1}
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path)
    found = restart.side(setup, 8.950621e-15, "rise", "right", SWEEP, config, tmp_path / "restart")
    # 1e-20 lies under fit_limit by a rounding: the deepest is 3.16e-20, its runs reproduce the study's tr
    assert [row["delta"] for row in found["full"]] == [3.1622776601683792e-20, 1e-19]
    for row in found["full"]:
        assert row["tr"] == pytest.approx(row["study_tr"], rel=1e-6)
    assert found["stages"][0]["ratio_agreement"] < 0.01
    # r = 0.01: Delta T_equiv 3.16e-22 s, tr about tau ln(100) past the deepest run's on the taken side
    # blended: Delta T_equiv is r |a*| (Delta T2 - Delta T1), a* within the ratio agreement of its prediction
    taken = [row for row in found["runs"] if row["decision"] == "taken"]
    stage = found["stages"][0]
    step = 1e-19 - 3.1622776601683792e-20
    assert len(taken) == 1 and taken[0]["delta_equiv"] == pytest.approx(1e-2 * abs(stage["dstar"][0]) * step, rel=1e-6)
    assert taken[0]["delta_equiv"] == pytest.approx(3.1622776601683792e-22, rel=0.01)
    assert taken[0]["tr_total"] == pytest.approx(1.2095947772859997e-09 + TAU * math.log(100), rel=0.01)
