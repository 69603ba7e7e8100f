"""A restart of foldscan_dlatch past its floor, against ngspice (about 15 s)"""

import math

import pytest

from foldscan import cells, ngspice
from foldscan.latch import restart
from foldscan.study import settings

pytestmark = pytest.mark.ngspice

# the study's sweep at 8.95062 fF, D rise (build/study/tt/foldscan_dlatch_skew.json): Tc, and runs of
# the right side above fit_limit with their tr
SWEEP = {"tc": 1.0164276960069857e-10, "fit_limit": 1.0000000000000001e-20,
         "fits": {"right": {"t0": 1.9745988422164663e-10, "tau": 5.3743831090534196e-11}},
         "runs": [{"side": "right", "delta": delta, "kind": "sweep", "region": "metastable", "tr": tr}
                  for delta, tr in ((1e-20, 1.2745375417130396e-09), (3.162277660168379e-20, 1.2115866775037902e-09),
                                    (1e-19, 1.1493749647745104e-09), (1e-17, 9.028444197635885e-10),
                                    (3.1622776601683796e-17, 8.413587990743623e-10), (1e-16, 7.798757486171369e-10))]}
TAU = 53.7e-12  # the right side's fit


def test_restart_carries_the_right_side_past_its_deepest_run(tt, tmp_path):
    config = settings()
    config["restart"] |= {"steps": 30, "r": [1e-2], "tstop": 1.5e-9, "w_at": [], "stages": 1}
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path)
    found = restart.side(setup, 8.950621e-15, "rise", "right", SWEEP, config, tmp_path / "restart")
    # the base run is the deepest at 100 times fit_limit or more here, and its runs reproduce the
    # study's tr; its loop node leaves the hang before Q crosses, and t_h lies [restart] remaining tau
    # before that
    assert [row["delta"] for row in found["full"]] == [1e-17, 3.1622776601683796e-17]
    for row in found["full"]:
        assert row["tr"] == pytest.approx(row["study_tr"], rel=1e-6)
    assert 800e-12 < found["t_escape_after_clock"] < 9.028444197635885e-10
    remaining = config["restart"]["remaining"]
    assert found["t_h_after_clock"] == pytest.approx(found["t_escape_after_clock"] - remaining * 5.3743831090534196e-11,
                                                     rel=1e-9)
    assert found["stages"][0]["ratio_agreement"] < 0.01
    # blended: Delta T_equiv is r |a*| (Delta T2 - Delta T1), a* within the ratio agreement of its prediction
    taken = [row for row in found["runs"] if row["decision"] == "taken"]
    stage = found["stages"][0]
    step = 3.1622776601683796e-17 - 1e-17
    assert len(taken) == 1 and taken[0]["delta_equiv"] == pytest.approx(1e-2 * abs(stage["dstar"][0]) * step, rel=1e-6)
    assert taken[0]["delta_equiv"] == pytest.approx(1e-19, rel=0.01)
    # a second simulation: the sweep's own run at 1e-19 s, within 0.5 ps (a factor 1.01 in Delta T)
    sweep_tr = 1.1493749647745104e-09 - TAU * math.log(taken[0]["delta_equiv"] / 1e-19)
    assert abs(taken[0]["tr_total"] - sweep_tr) < 0.5e-12


# dfrtp_1's master sweep at 3.42157 fF, D rise (build/study/tt/sky130_fd_sc_hd__dfrtp_1_skew.json):
# Tc and one run of the right side, whose clock first gives the preload pulse
FLOP_TC = 1.938507323764043e-11
FLOP_RUN = (9.999999999999999e-18, 8.180569218917258e-10)


def test_a_flops_hang_runs_carry_its_preload_and_reproduce_the_study(tt, tmp_path):
    config = settings()
    skew_settings, own = restart.settings_for(config, "sky130_fd_sc_hd__dfrtp_1")
    assert skew_settings["preload"] and own["loop"] == "xdut.a_543_47#"
    setup = ngspice.own_setup(cells.cell("sky130_fd_sc_hd__dfrtp_1"), tt, tmp_path)
    delta, tr = FLOP_RUN
    t_h = restart.clock_half(skew_settings) + 300e-12
    states, full, loops = restart.hang_runs(setup, 3.42157e-15, "rise", skew_settings, FLOP_TC,
                                            [restart.Hang(delta, "right", "hang.raw", "full.raw")], t_h, own["loop"],
                                            tmp_path / "hang")
    assert full[delta].region == "taken" and full[delta].tr == pytest.approx(tr, rel=1e-6)
    # in the hang the master's storage node lies between the rails
    assert 0.1 < states[delta][own["loop"]] / tt.vdd < 0.9
