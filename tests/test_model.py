import numpy as np
import pytest

from bunlo import model
from bunlo.model import ModelError
from cases.synthetic import write_wave

VT = model.thermal_voltage(27.0)


# SHAPES AND FITS

def test_pmos_fit_recovers_its_parameters():
    vsg = np.linspace(0.3, 0.9, 31)
    current = model.pmos(vsg, vsg, 2e-7, 0.52, 1.45, VT)
    found, rms = model.fit_pmos(vsg, vsg, current, VT, "synthetic diode")
    assert rms < 1e-3
    assert found["is"] == pytest.approx(2e-7, rel=0.02)
    assert found["vth"] == pytest.approx(0.52, abs=2e-3)
    assert found["n"] == pytest.approx(1.45, rel=0.01)


def test_pass_fit_recovers_triode_and_body_effect():
    grid = np.meshgrid(np.linspace(0.4, 0.9, 11), [0.05, 0.1, 0.3, 0.6], [0.0, 0.2])
    vsg, vsd, body = (axis.ravel() for axis in grid)
    current = model.pmos(vsg, vsd, 3e-6, 0.6 - 0.25 * body, 1.6, VT, lam=0.4)
    found, rms = model.fit_pmos(vsg, vsd, current, VT, "synthetic unit", body=body)
    assert rms < 1e-3
    assert found["body"] == pytest.approx(0.25, abs=0.01)
    assert found["lambda"] == pytest.approx(0.4, rel=0.05)
    assert found["vth"] == pytest.approx(0.6, abs=5e-3)


def test_pmos_fit_refuses_a_curve_it_cannot_follow():
    vsg = np.linspace(0.3, 0.9, 31)
    current = model.pmos(vsg, vsg, 2e-7, 0.52, 1.45, VT)
    current[::2] *= 3
    with pytest.raises(ModelError, match="residual"):
        model.fit_pmos(vsg, vsg, current, VT, "zigzag")


def test_degenerated_fit_tells_exponential_from_resistor():
    drive = np.linspace(0.2, 0.9, 36)
    current = model.degenerated(drive, 4e-8, 0.42, 1.3, VT)
    found, _ = model.fit_degenerated(drive, current, VT, "synthetic copy")
    assert found["a"] == pytest.approx(4e-8, rel=0.02)
    assert found["v"] == pytest.approx(0.42, abs=3e-3)
    assert found["n"] == pytest.approx(1.3, rel=0.02)


@pytest.mark.parametrize("centre", [0.012, -0.008])
def test_comparator_step_keeps_its_side(centre):
    x = np.linspace(-0.03, 0.05, 161)
    y = 1.3e-6 / 2 * (1 + np.tanh((x - centre) / 0.002))
    found, _ = model.fit_tanh_step(x, y, "synthetic trip")
    assert found["centre"] == pytest.approx(centre, abs=2e-4)
    assert found["width"] == pytest.approx(0.002, rel=0.05)
    assert found["level"] == pytest.approx(1.3e-6, rel=0.01)


def test_amplifier_fit_recovers_width_and_tails():
    truth = {"ota_width": 0.1, "ota_offset": -0.003, "ota_top": 0.75, "ota_top_width": 0.08,
             "ota_bottom_width": 0.04, "ota_early": 1e9}
    sweeps = []
    for tail in (0.3e-6, 0.7e-6):
        difference = np.linspace(-0.15, 0.15, 31)
        drv = np.linspace(0.0, 0.78, 27)
        sweep = [(difference, np.full(31, 0.35), model.amplifier_current(difference, 0.35, tail, truth))]
        for level in (0.15, 0.0, -0.15):
            sweep.append((np.full(27, level), drv, model.amplifier_current(level, drv, tail, truth)))
        sweeps.append(sweep)
    shared, tails, rms = model.fit_amplifier(sweeps, [0.5e-6, 0.5e-6])
    assert rms < 1e-3
    assert tails == pytest.approx([0.3e-6, 0.7e-6], rel=0.01)
    assert shared["ota_width"] == pytest.approx(0.1, rel=0.02)
    assert shared["ota_offset"] == pytest.approx(-0.003, abs=3e-4)


def test_series_rc_and_divider_from_their_transfer():
    freq = np.logspace(3, 7, 41)
    omega = 2 * np.pi * freq
    admittance = 1j * omega * 58e-12 / (1 + 1j * omega * 37e3 * 58e-12)
    c, r = model.series_rc(freq, admittance, 1e4, 1e6)
    assert c == pytest.approx(58e-12, rel=1e-3) and r == pytest.approx(37e3, rel=1e-3)

    ratio = (1 / 2e6 + 1j * omega * 0.6e-12) / (1 / 2e6 + 1 / 1e6 + 1j * omega * 0.75e-12)
    c_ff, c_fb, _ = model.fit_divider(freq, ratio, 2e6, 1e6)
    assert c_ff == pytest.approx(0.6e-12, rel=0.01) and c_fb == pytest.approx(0.15e-12, rel=0.02)


def test_capacitance_of_an_inductive_reading_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(ModelError, match="reads"):
        model.capacitance(freq, 1 / (1j * 2 * np.pi * freq * 1e-3), 1e4, "test node")


# UNDERSHOOT

def step_wave(path, dip):
    time = np.linspace(0, model.TSTOP, 6001)
    after = np.maximum(time - model.TSTEP, 0) / 1.5e-6
    vout = 0.9 - dip * after * np.exp(1 - after)
    write_wave(path, "time", time, {"v(vout)": vout})


def test_undershoot_read_from_a_step(tmp_path):
    step_wave(tmp_path / "step.dat", 0.118)
    undershoot, _, _ = model.undershoot_of(tmp_path, "step.dat")
    assert undershoot == pytest.approx(0.118, rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [(0.120, 0.100, 20.0), (0.100, 0.120, 100 / 6)])
def test_error_is_relative_to_the_transistors(first, second, expected):
    assert model.undershoot_error(first, second) == pytest.approx(expected)


def test_step_without_undershoot_fails():
    with pytest.raises(ModelError, match="no undershoot"):
        model.undershoot_error(0.1, 0.0)


def test_step_cut_short_fails(tmp_path):
    time = np.linspace(0, 200e-6, 101)
    write_wave(tmp_path / "step.dat", "time", time, {"v(vout)": np.full(101, 0.9)})
    with pytest.raises(ModelError, match="stopped"):
        model.undershoot_of(tmp_path, "step.dat")


# MISSING OR GARBLED BLOCK RUNS

def test_missing_block_run_fails(tmp_path):
    corner = model.Corner("typ", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ModelError, match="missing"):
        model.divider_parameters(corner)


def test_garbled_block_run_fails(tmp_path):
    step_wave(tmp_path / "step.dat", 0.1)
    text = (tmp_path / "step.dat").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "step.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        model.undershoot_of(tmp_path, "step.dat")


def test_earlier_outputs_are_cleared(tmp_path):
    step_wave(tmp_path / "model_tran.dat", 0.1)
    (tmp_path / "header.spice").write_text("* corner\n")
    model.clear_outputs(tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["header.spice"]
    with pytest.raises(ModelError, match="missing"):
        model.undershoot_of(tmp_path, "model_tran.dat")


def test_nested_sweep_of_the_wrong_length_fails(tmp_path):
    write_wave(tmp_path / "sweep.dat", "v-sweep", np.arange(10.0), {"i(vg)": np.arange(10.0)})
    data = model.wave(tmp_path, "sweep.dat", ["i(vg)"])
    with pytest.raises(ModelError, match="do not split"):
        model.nested(data, "i(vg)", 3)


@pytest.mark.parametrize("log, message", [
    ("Circuit: bunlo model fit\nMODEL-DECK-DONE\n", None),
    ("Circuit: bunlo model fit\nError: unknown subckt bunlo_ota\nMODEL-DECK-DONE\n", "unknown subckt"),
    ("Circuit: bunlo model fit\ndoAnalyses: TRAN:  Timestep too small\nMODEL-DECK-DONE\n", "Timestep"),
    ("Circuit: bunlo model fit\n", "before its end"),
])
def test_ngspice_log_is_read(tmp_path, log, message):
    path = tmp_path / "deck.log"
    path.write_text(log)
    if message is None:
        model.check_log(path, 0)
    else:
        with pytest.raises(ModelError, match=message):
            model.check_log(path, 0)


def test_ngspice_exit_code_fails(tmp_path):
    path = tmp_path / "deck.log"
    path.write_text("MODEL-DECK-DONE\n")
    with pytest.raises(ModelError, match="exited"):
        model.check_log(path, 1)


def test_operating_point_off_the_rails_fails(tmp_path):
    (tmp_path / "deck.op").write_text("vin = 1.200000e+00\nxdut.fb = 2.500000e+03\nvout = 9.000000e-01\n")
    with pytest.raises(ModelError, match="xdut.fb"):
        model.operating_point(tmp_path, "deck.op", 1.2)


def test_signoff_environment_must_be_complete(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(ModelError, match="incomplete"):
        model.corner_from_environment(tmp_path)
