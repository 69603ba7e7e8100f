"""The skew bench's check process against the study's sweep"""

import json

import pytest

from foldscan import cells, ngspice, study
from foldscan.latch import bench, fits, skew
from foldscan.latch import study as latch_study

pytestmark = pytest.mark.ngspice

SETTINGS = study.settings()
LOAD = 2e-15
# the coarse plan of test_skew.py, on the cell's own step limit, D rising only
COARSE = {**latch_study.settings_for(SETTINGS, "foldscan_dlatch")[0], "delta_min": 1e-19, "per_decade": 1,
          "check": [3.16e-15, 3.16e-17],
          "bisect_steps": 30, "run_after": 2.5e-9, "meas_delta": 1e-15, "directions": ["rise"]}


def test_bench_checks_against_the_study_sweep(tt, tmp_path):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path)
    print("the study's sweep at 2 fF, D rising")
    sweep = skew.sweep(setup, LOAD, "rise", COARSE, setup.folder("skew/2f_rise"))
    summary = {"cell": "foldscan_dlatch", "corner": "tt", "errors": {},
               "sweeps": {fits.load_name(LOAD): {"rise": json.loads(json.dumps(sweep))}},
               "figures": {"model": {"worst_pct": 0.0}}}

    print("the bench's bisection and check skews on the same header")
    config = {**SETTINGS, "skew": COARSE, "latches": {"foldscan_dlatch": {"loads": [LOAD]}}}
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path)
    figures, errors = bench.run(setup, config, summary, 1, False)
    assert errors == {}
    found = dict(figures)["tr_predict"]
    print(f"tr_predict: bench {found:.6g}, study {sweep['check_worst']:.6g}")
    assert found == pytest.approx(sweep["check_worst"], rel=0.01)
    assert 0 < found < 1
