"""Loop gain of a linear loop"""

from pathlib import Path

import pytest

from foldscan import cells, kit, loopgain, ngspice, study

# The DC reading is loopgain.run itself, with study.toml's [loopgain] sweep: decks/loopgain.sp, the raw
# files and the slopes. loopgain.broken moves fet gates only and this loop has none (its stages are E
# sources), so broken is replaced here by the identity: the case file holds the broken form,
# linear_loop_broken, already. The loop node n makes run take the product of the two stages' slopes too.
#
# The AC reading breaks the loop with a 1 GH choke from Y to FB and a 1 GF capacitor from the source to
# FB, and takes |v(Y) / v(FB)|. FB draws no current, so by hand, with Z = j 2 pi f L and ro = 75 kOhm,
#     |v(Y) / v(FB)| = |ro + A^2 Z| / |ro + Z|
#     1e-5 Hz: Z = j 62832 Ohm, |75000 + j 4.39823e7| / |75000 + j 62832| = 449.53 (at 49.9 degrees)
#     1 Hz:    699.9993

pytestmark = pytest.mark.ngspice

CASE = Path(__file__).parent.parent / "cases" / "linear_loop.sp"
A2 = 26.4575 ** 2
VM = 0.9
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")


@pytest.fixture(scope="module")
def linear_loop(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    header = build / "header.spice"
    header.write_text("* no models: the linear loop has none\n")
    cell = cells.Cell(name="linear_loop", kind="schmitt", netlist=str(CASE), ports=PORTS, input="A", output="Y",
                      sense="non-inverting", probes={"feedback_in": "Y", "loop": "n"})
    return ngspice.Setup(cell, kit.corner("tt"), header, CASE, build / "runs")


@pytest.fixture(scope="module")
def dc_gain(linear_loop):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(loopgain, "broken", lambda text, cell, net: text)
        return loopgain.run(linear_loop, {0.9: {"vm": VM}}, study.settings()["loopgain"])[0.9]


def test_the_dc_slope_reads_the_loop_gain(dc_gain):
    assert dc_gain["a2"] == pytest.approx(A2, rel=0.01)
    assert abs(dc_gain["closes"]) < 1e-6  # held at V_M, the output sits at V_M


def test_the_product_of_the_stage_slopes_reads_the_loop_gain(dc_gain):
    assert dc_gain["product"] == pytest.approx(A2, rel=0.01)


AC_DECK = """* the linear loop broken for AC by a 1 GH choke and a 1 GF capacitor
.include "{case}"
Vdd vdd 0 1.8
Vin in 0 0
xdut in out vdd 0 vdd 0 fb linear_loop_broken
Lchoke out fb 1G
Cblock src fb 1G
Vsrc src 0 dc 0 ac 1
.control
ac dec 1 1e-5 1
let gain = mag(v(out) / v(fb))
write ac.raw gain
.endc
.end
"""
FREQUENCIES = [1e-5, 1e-4, 1e-3, 1e-2, 1e-1, 1.0]


@pytest.fixture(scope="module")
def ac_gain(tmp_path_factory):
    sweep = ngspice.Sweep(["frequency", "gain"], len(FREQUENCIES), {"frequency": FREQUENCIES}, complex=True)
    raw = ngspice.run(AC_DECK.format(case=CASE), tmp_path_factory.mktemp("ac"), {"ac.raw": sweep})["ac.raw"]
    return dict(zip(FREQUENCIES, raw["gain"].real))


def test_ac_at_1e_5_hz_does_not_break_the_loop(ac_gain, dc_gain):
    assert abs(ac_gain[1e-5] / A2 - 1) > 0.10
    assert ac_gain[1e-5] == pytest.approx(449.53, rel=1e-3)
    assert dc_gain["a2"] == pytest.approx(A2, rel=0.01)


def test_ac_at_1_hz_reads_the_loop_gain(ac_gain):
    assert ac_gain[1.0] == pytest.approx(A2, rel=0.01)
