"""Raw files and logs"""

import numpy as np
import pytest

from foldscan.ngspice import NgspiceError, Sweep, check_log, read_poles, read_raw

# The raw files are tests/cases/divider_*.raw (see divider.sp): V1 swept 0 to 1 V in
# 0.25 V steps with v(out) = v(in) / 2, and a transient that stops at 5 ns.

DC = Sweep(["v(in)", "v(out)"], 5, {"v(in)": [0, 0.25, 0.5, 0.75, 1.0]})
TRAN = Sweep(["time", "v(out)"], -1, ends={"time": 5e-9})
# rc_ac.raw (see rc_ac.sp): RC = 1 ns driven by 1 V AC, 5 points a decade from 1 MHz to 10 GHz
FREQUENCY = np.logspace(6, 10, 21)
AC = Sweep(["frequency", "v(out)", "i(v1)"], 21, {"frequency": FREQUENCY}, complex=True)


def test_dc_sweep_reads(cases):
    data = read_raw(cases / "divider_dc.raw", DC)
    assert np.allclose(data["v(out)"], [0, 0.125, 0.25, 0.375, 0.5], rtol=0, atol=1e-12)


@pytest.mark.parametrize("stop", [5e-9, 5e-9 * (1 + 0.5e-6)])
def test_transient_reads(cases, stop):
    data = read_raw(cases / "divider_tran.raw", Sweep(["time", "v(out)"], -1, ends={"time": stop}))
    assert data["time"][-1] == pytest.approx(5e-9, rel=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NgspiceError, match="missing"):
        read_raw(tmp_path / "none.raw", DC)


@pytest.mark.parametrize("name, sweep", [("divider_dc.raw", DC), ("divider_tran.raw", TRAN)])
@pytest.mark.parametrize("cut", [1, 100])
def test_truncated_file_fails(cases, tmp_path, name, sweep, cut):
    data = (cases / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-cut])
    with pytest.raises(NgspiceError, match="can't be read"):
        read_raw(tmp_path / name, sweep)


def test_garbled_header_fails(cases, tmp_path):
    data = (cases / "divider_dc.raw").read_bytes().replace(b"No. Variables: 3", b"No. Variables: x")
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(NgspiceError):
        read_raw(tmp_path / "garbled.raw", DC)


def test_sweep_order_mismatch_fails(cases):
    reversed_order = Sweep(["v(in)", "v(out)"], 5, {"v(in)": [1.0, 0.75, 0.5, 0.25, 0]})
    with pytest.raises(NgspiceError, match="sweep order"):
        read_raw(cases / "divider_dc.raw", reversed_order)


def test_sweep_value_just_off_fails(cases):
    off = Sweep(["v(in)", "v(out)"], 5, {"v(in)": [0, 0.25, 0.5, 0.75, 1.0 + 2e-9]})
    with pytest.raises(NgspiceError, match="sweep order"):
        read_raw(cases / "divider_dc.raw", off)


@pytest.mark.parametrize("points", [4, 6])
def test_wrong_point_count_fails(cases, points):
    with pytest.raises(NgspiceError, match="points"):
        read_raw(cases / "divider_dc.raw", Sweep(["v(in)", "v(out)"], points))


def test_missing_vector_fails(cases):
    with pytest.raises(NgspiceError, match="lacks v\\(nope\\)"):
        read_raw(cases / "divider_dc.raw", Sweep(["v(in)", "v(nope)"], 5))


@pytest.mark.parametrize("stop", [6e-9, 4e-9, 5e-9 * (1 + 2e-6)])
def test_transient_not_ending_at_stop_fails(cases, stop):
    with pytest.raises(NgspiceError, match="does not end"):
        read_raw(cases / "divider_tran.raw", Sweep(["time", "v(out)"], -1, ends={"time": stop}))


def test_clean_log_passes():
    check_log("Circuit: * divider\nNo. of Data Rows : 5\nbinary raw file \"a.raw\"\n", "deck.sp", 0)


@pytest.mark.parametrize("line", [
    "Error: measure  tx  when(WHEN) : out of interval",  # both lines are ngspice-45's, for a .meas out of range
    " .meas tran tx when v(out)=5 failed!",
])
def test_log_with_error_fails(line):
    with pytest.raises(NgspiceError, match="deck.sp"):
        check_log(f"Circuit: * divider\n{line}\nNo. of Data Rows : 59\n", "deck.sp", 0)


def test_nonzero_exit_fails():
    with pytest.raises(NgspiceError, match="exited with 1"):
        check_log("Circuit: * divider\n", "deck.sp", 1)


# complex AC raw

def test_ac_sweep_reads_complex(cases):
    data = read_raw(cases / "rc_ac.raw", AC)
    jwc = 2j * np.pi * FREQUENCY * 1e-12
    assert np.all(np.abs(data["v(out)"] * (1 + jwc * 1e3) - 1) < 1e-9)
    # ngspice counts a source's current into its + terminal, so i(v1) is minus the load current
    assert np.all(np.abs(data["i(v1)"] * (1 + jwc * 1e3) / -jwc - 1) < 1e-9)


def test_ac_sweep_read_as_real_fails(cases):
    with pytest.raises(NgspiceError, match="not real"):
        read_raw(cases / "rc_ac.raw", Sweep(["frequency", "v(out)"], 21))


def test_real_sweep_read_as_complex_fails(cases):
    with pytest.raises(NgspiceError, match="not complex"):
        read_raw(cases / "divider_dc.raw", Sweep(["v(in)", "v(out)"], 5, complex=True))


@pytest.mark.parametrize("cut", [1, 100])
def test_truncated_ac_file_fails(cases, tmp_path, cut):
    (tmp_path / "rc_ac.raw").write_bytes((cases / "rc_ac.raw").read_bytes()[:-cut])
    with pytest.raises(NgspiceError, match="can't be read"):
        read_raw(tmp_path / "rc_ac.raw", AC)


def test_garbled_ac_header_fails(cases, tmp_path):
    data = (cases / "rc_ac.raw").read_bytes()
    assert b"No. Variables: 3" in data
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: x"))
    with pytest.raises(NgspiceError, match="can't be read"):
        read_raw(tmp_path / "garbled.raw", AC)


# pole files

def test_poles_missing_file_fails(tmp_path):
    with pytest.raises(NgspiceError, match="missing"):
        read_poles(tmp_path / "pz.raw")


@pytest.mark.parametrize("name", ["rc_ac.raw", "divider_dc.raw"])
def test_raw_without_poles_fails(cases, name):
    with pytest.raises(NgspiceError, match="no poles"):
        read_poles(cases / name)
