"""Capacitance, leakage and internal power against known parts, and schmitt6's energy against .meas"""

import re

import pytest

from foldscan import kit, ngspice, study
from foldscan.cells import Cell
from foldscan.liberty import arcs, power, stimuli

pytestmark = pytest.mark.ngspice

VDD = 1.8
PS, FF = 1e-12, 1e-15
SETTINGS = study.settings()["liberty"]["power"]
KNOWN = Cell("power_known", "schmitt", "tests/cases/power/known.spice", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), "A",
             "Y", "inverting")

# A second simulation of one rise and one fall: ngspice's own .meas integrates the supply current
# over both windows, and the load's C VDD^2 is taken out by hand.
MEAS_DECK = """* energy check: {cell} at tt, A up and down at slew {slew} s, load {load} F, supply charge by .meas.
.include "{header}"
.include "{netlist}"
.options reltol={reltol}
Vdd vdd 0 {vdd}
Vin in 0 pwl({pwl})
Cl out 0 {load}
{instance}
.control
tran {step} {end} 0 {step}
meas tran charge integ i(Vdd) from={start} to={end}
.endc
.end
"""


@pytest.fixture(scope="module")
def header(tt):
    return kit.liberty_header(tt)


@pytest.fixture(scope="module")
def known(tt, tmp_path_factory):
    return ngspice.own_setup(KNOWN, tt, tmp_path_factory.mktemp("build"))


def test_capacitance_of_a_known_capacitor(known, header, tmp_path):
    print("charge between the slew thresholds of power_known's A, 3 fF to VGND")
    found = power.capacitances(known, 0.5 * FF, SETTINGS, header["driver_waveform"], tmp_path,
                               {True: (0.2, 0.8), False: (0.2, 0.8)})["A"]
    print({key: round(value / FF, 4) for key, value in found.items() if not isinstance(value, list)})
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert found[key] == pytest.approx(3 * FF, rel=0.01), key


def test_leakage_of_known_resistors(known, header, tmp_path):
    print("power_known: VPWR^2 / 1 Gohm, and VPWR^2 / 2 Gohm more while A is high")
    found = dict(power.leakage(known, ["A", "!A"], SETTINGS, header["driver_waveform"], tmp_path))
    print({when: round(watts * 1e9, 4) for when, watts in found.items()})
    assert found["A"] == pytest.approx(VDD ** 2 / 1e9 + VDD ** 2 / 2e9, rel=0.01)
    assert found["!A"] == pytest.approx(VDD ** 2 / 1e9, rel=0.01)


def test_energy_of_a_known_load(known, header, tmp_path):
    """The switches charge Y's own 2 fF and the load from VPWR: (C_Y + C_L) VDD^2 on each rise, nothing
    on a fall, so rise_power is C_Y VDD^2 = 6.48 fJ at every load."""
    print("internal power of power_known at two slews and two loads")
    arc = arcs.arcs(KNOWN)[0]
    leaks = [("A", VDD ** 2 / 1e9 + VDD ** 2 / 2e9), ("!A", VDD ** 2 / 1e9)]
    slews, loads = [10 * PS, 500 * PS], [0.5 * FF, 50 * FF]
    energies = power.output_energies(known, arc, slews, loads, SETTINGS, header["driver_waveform"], tmp_path)
    rise, fall = power.output_power(KNOWN, slews, loads, energies, leaks, VDD)
    print("rise_power fJ", (rise.values / FF).round(4).tolist(), "fall_power fJ", (fall.values / FF).round(4).tolist())
    assert (rise.name, fall.name, rise.kind) == ("rise_power", "fall_power", "energy")
    assert rise.values == pytest.approx(2 * FF * VDD ** 2, rel=0.02)
    assert abs(fall.values).max() < 0.05 * FF


def test_schmitt6_energy_against_meas(schmitt6, header, tmp_path):
    print("schmitt6 at 10 ps, 0.5 fF: rise_power + fall_power against .meas of the supply charge")
    waveform = header["driver_waveform"]
    slew, load = 10 * PS, 0.5 * FF
    arc = arcs.arcs(schmitt6.cell)[0]
    leaks = dict(power.leakage(schmitt6, ["A", "!A"], SETTINGS, waveform, tmp_path / "leakage"))
    energies = power.output_energies(schmitt6, arc, [slew], [load], SETTINGS, waveform, tmp_path / "tables")
    rise, fall = power.output_power(schmitt6.cell, [slew], [load], energies, list(leaks.items()), VDD)
    tables = float(rise.values[0, 0] + fall.values[0, 0])

    # the same edges in a deck of its own
    settle = stimuli.settle_for(load, SETTINGS)
    pins, events, end = arcs.stimulus(schmitt6.cell, arc, slew, SETTINGS["fast_slew"], settle, VDD, waveform)
    context = stimuli.context(schmitt6)
    deck = MEAS_DECK.format(cell=schmitt6.cell.name, slew=slew, load=load, header=context["header"],
                            netlist=context["netlist"], reltol=SETTINGS["reltol"], vdd=VDD,
                            pwl=arcs.pwl_text(pins["A"]), instance=context["instance"],
                            step=stimuli.max_step(slew, settle, SETTINGS), end=end, start=events[0].start)
    ngspice.run(deck, tmp_path / "meas", {})
    log = (tmp_path / "meas" / "run.log").read_text()
    charge = float(re.search(r"^charge\s*=\s*(\S+)", log, re.M)[1])
    # A rises first, so the first window leaves state A and the second !A
    leaked = leaks["A"] * (events[0].end - events[0].start) + leaks["!A"] * (events[1].end - events[1].start)
    meas = -VDD * charge - load * VDD ** 2 - leaked
    print(f"tables {tables / FF:.4f} fJ, .meas {meas / FF:.4f} fJ")
    assert tables == pytest.approx(meas, rel=2e-3)
