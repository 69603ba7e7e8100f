"""foldscan_schmitt6 at tt, small ngspice runs: V_M^map against ngspice's own op, and the sign of I_out."""

import pytest

from foldscan import hyst, ngspice, study
from foldscan import map as dcmap

pytestmark = pytest.mark.ngspice

VIN = 0.9
SETTINGS = study.settings()
REFINE_STEP = SETTINGS["map"]["refine_step"]

# A second simulation of V_M: the bare cell (output not forced), seeded at V_M^map;
# op converges to the unstable root when seeded near it (design review, 'Checked and sound').
OP_DECK = """* V_M^map check: foldscan_schmitt6 at Vin {vin}, output seeded at V_M^map, solved by op.
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Vin in 0 {vin}
{instance}
.nodeset v(out)={vm!r}
.control
op
write op.raw v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def hysteresis(schmitt6):
    return hyst.run(schmitt6, SETTINGS["hyst"]["step"])


@pytest.fixture(scope="module")
def vm_map(schmitt6, hysteresis):
    """A coarse map (Vin step 0.1 V, Vout step 50 mV, 0.9 V on it) and the refined V_M^map at 0.9 V."""
    table = dcmap.coarse(schmitt6, 0.1, 0.05)
    brackets = dcmap.coarse_brackets(table, hysteresis, [VIN])
    return dcmap.refine(schmitt6, brackets, hysteresis, REFINE_STEP)[VIN]


def test_vm_map_within_its_refined_bracket(vm_map):
    assert vm_map["lo"] <= vm_map["vm"] <= vm_map["hi"]
    assert vm_map["hi"] - vm_map["lo"] == pytest.approx(REFINE_STEP, abs=1e-9)
    assert vm_map["slope"] > 0  # a metastable root: I_out rises through it


def test_vm_map_lies_between_the_stable_branches(hysteresis, vm_map):
    # op also converges on a stable root, so V_M^map must be shown off both branches:
    # more than 20 mV from each, the fall-off distance of the Newton step
    low = hysteresis.branch_level(hysteresis.gamma_low, VIN)
    high = hysteresis.branch_level(hysteresis.gamma_high, VIN)
    assert low + 0.02 < vm_map["vm"] < high - 0.02


def test_vm_map_against_op(schmitt6, vm_map):
    context = schmitt6.context()
    deck = OP_DECK.format(vin=VIN, vm=vm_map["vm"], vdd=schmitt6.corner.vdd, header=context["header"],
                          netlist=context["netlist"], instance=context["instance"])
    raw = ngspice.run(deck, schmitt6.folder("op"), {"op.raw": ngspice.Sweep(["v(out)"], 1)})["op.raw"]
    assert raw["v(out)"][0] == pytest.approx(vm_map["vm"], abs=1e-3)


def test_i_out_charges_the_load_at_vin_0(schmitt6):
    # Vout forced at 0.9 V: at Vin 0 the inverting cell pulls up (I_out > 0), at Vin = vdd down
    vdd = schmitt6.corner.vdd
    windows = [{"vin": (vin,), "vout": (0.85, 0.95, 0.05), "raw": raw} for vin, raw in ((0.0, "low.raw"), (vdd, "high.raw"))]
    raws = {w["raw"]: ngspice.Sweep(["v(in)", "v(out)", "i(vout)"], 3, {"v(out)": [0.85, 0.9, 0.95]}) for w in windows}
    text = ngspice.render("dcmap.sp", windows=windows, **schmitt6.context())
    data = ngspice.run(text, schmitt6.folder("sign"), raws)
    assert dcmap.i_out(data["low.raw"])[1] > 0
    assert dcmap.i_out(data["high.raw"])[1] < 0
