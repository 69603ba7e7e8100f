"""A kit inv_1 on foldscan_dlatch's D, against the committed sample Liberty"""

import pytest

from foldscan import ROOT, cells, kit, ngspice, study
from foldscan.liberty import dpin

pytestmark = pytest.mark.ngspice

PS = 1e-12


@pytest.fixture(scope="module")
def rows(tt, tmp_path_factory):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path_factory.mktemp("build"))
    text = (ROOT / "liberty" / "foldscan_dlatch_tt_025C_1v80.lib").read_text()
    print("the inverter into D in each GATE state, and the setup path through it")
    found = dpin.run(setup, study.settings(), text, kit.corner("tt"), 2)
    for row in found:
        print(f"  {row['what']} {row['edge']} GATE {row['state']}: {row['spice'] * 1e12:.2f} ps, "
              f"Liberty {row['liberty'] * 1e12:.2f} ps ({row['pct']:+.2f} %)")
    return {(row["what"], row["edge"], row["state"]): row for row in found}


def test_the_written_capacitance_drives_alike_in_both_gate_states(rows):
    for edge in ("rise", "fall"):
        assert rows[("delay", edge, "high")]["liberty"] == pytest.approx(rows[("delay", edge, "low")]["liberty"],
                                                                         abs=0.01 * PS)


def test_d_behind_its_buffer_loads_the_driver_alike_in_both_gate_states(rows):
    for edge in ("rise", "fall"):
        assert rows[("delay", edge, "high")]["spice"] == pytest.approx(rows[("delay", edge, "low")]["spice"],
                                                                        abs=0.5 * PS)


def test_the_path_through_the_driver_is_longer_than_the_driver(rows):
    for edge in ("rise", "fall"):
        assert rows[("path", edge, "high")]["spice"] > rows[("delay", edge, "high")]["spice"]
        assert rows[("path", edge, "high")]["liberty"] > rows[("delay", edge, "high")]["liberty"]
