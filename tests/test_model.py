import numpy as np
import pytest

from bunlo import model
from bunlo.model import ModelError
from cases.synthetic import write_op, write_wave

VT = model.thermal_voltage(27.0)


# SHAPES AND FITS

def test_channel_fit_recovers_its_parameters():
    vsg = np.linspace(0.3, 0.9, 31)
    current = model.channel(vsg, vsg, 2e-7, 0.52, 1.45, VT)
    found, rms = model.fit_channel(vsg, vsg, current, VT, "synthetic diode")
    assert rms < 1e-3
    assert found["is"] == pytest.approx(2e-7, rel=0.02)
    assert found["vth"] == pytest.approx(0.52, abs=2e-3)
    assert found["n"] == pytest.approx(1.45, rel=0.01)


def test_pass_fit_recovers_triode_and_body_effect():
    grid = np.meshgrid(np.linspace(0.4, 0.9, 11), [0.05, 0.1, 0.3, 0.6], [0.0, 0.2])
    vsg, vsd, body = (axis.ravel() for axis in grid)
    current = model.channel(vsg, vsd, 3e-6, 0.6 - 0.25 * body, 1.6, VT, lam=0.4)
    found, rms = model.fit_channel(vsg, vsd, current, VT, "synthetic unit", body=body)
    assert rms < 1e-3
    assert found["body"] == pytest.approx(0.25, abs=0.01)
    assert found["lambda"] == pytest.approx(0.4, rel=0.05)
    assert found["vth"] == pytest.approx(0.6, abs=5e-3)


def test_channel_fit_refuses_a_curve_it_cannot_follow():
    vsg = np.linspace(0.3, 0.9, 31)
    current = model.channel(vsg, vsg, 2e-7, 0.52, 1.45, VT)
    current[::2] *= 3
    with pytest.raises(ModelError, match="residual"):
        model.fit_channel(vsg, vsg, current, VT, "zigzag")


@pytest.mark.parametrize("level", [0.337, 0.07])
def test_floor_detector_step_is_read_against_g(level):
    g = np.arange(0.0, 0.5, 0.0025)
    down = 300e-9 / 2 * (1 - np.tanh((g - level) / 0.002))
    found, _ = model.fit_tanh_step(-g[::-1], down[::-1], "synthetic floor detector")
    assert -found["centre"] == pytest.approx(level, abs=3e-4)
    assert found["width"] == pytest.approx(0.002, rel=0.1)
    assert found["level"] == pytest.approx(300e-9, rel=0.01)


def test_floor_detector_that_never_enables_fails():
    g = np.arange(0.0, 0.5, 0.0025)
    with pytest.raises(ModelError, match="no step"):
        model.fit_tanh_step(-g[::-1], np.zeros(g.size), "flat floor detector")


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


def test_compensation_branch_and_divider_from_their_transfer():
    freq = np.logspace(3, 7, 41)
    omega = 2 * np.pi * freq
    admittance = 1 / (1 / (1j * omega * 40e-12) + 41e3 / (1 + 1j * omega * 41e3 * 1.5e-12))
    found, rms = model.fit_compensation(freq, admittance)
    assert rms < 1e-4
    assert found == pytest.approx({"c_c": 40e-12, "r_z": 41e3, "c_shunt": 1.5e-12}, rel=0.01)

    ratio = (1 / 2e6 + 1j * omega * 0.6e-12) / (1 / 2e6 + 1 / 1e6 + 1j * omega * 0.75e-12)
    c_ff, c_fb, _ = model.fit_divider(freq, ratio, 2e6, 1e6)
    assert c_ff == pytest.approx(0.6e-12, rel=0.01) and c_fb == pytest.approx(0.15e-12, rel=0.02)


# each branch: its sweep, its admittance, a truth and its fit
BRANCHES = {
    "compensation": (np.logspace(3, 7, 41), model.compensation_branch,
                     {"c_c": 40e-12, "r_z": 41e3, "c_shunt": 1.5e-12}, model.fit_compensation),
    # the core run's sweep: 1 kHz to 1 MHz, ten points a decade
    "well": (np.logspace(3, 6, 31), model.well_branch,
             {"g_well": 0.5e-6, "c_nw": 0.6e-12, "c_well": 7.2e-12, "r_well_zero": 50e3}, model.fit_well_branch),
}


@pytest.mark.parametrize("branch", BRANCHES)
@pytest.mark.parametrize("garble", [
    lambda freq, admittance: 1 / (1j * 2 * np.pi * freq * 1e-3),
    lambda freq, admittance: admittance * (1 + 0.3 * np.sin(np.arange(freq.size))),
    lambda freq, admittance: admittance[:5],
])
def test_branch_it_cannot_follow_fails(branch, garble):
    freq, admittance_of, truth, fit_branch = BRANCHES[branch]
    admittance = garble(freq, admittance_of(freq, truth))
    with pytest.raises(ModelError):
        fit_branch(freq[:admittance.size], admittance)


def test_well_branch_from_its_admittance():
    freq, admittance_of, truth, _ = BRANCHES["well"]
    found, rms = model.fit_well_branch(freq, admittance_of(freq, truth))
    assert rms < 1e-4
    assert found == pytest.approx({"c_nw": 0.6e-12, "c_well": 7.2e-12, "r_well_zero": 50e3}, rel=0.01)


def test_capacitance_of_an_inductive_reading_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(ModelError, match="reads"):
        model.capacitance(freq, 1 / (1j * 2 * np.pi * freq * 1e-3), 1e4, "test node")


# GATE PATHS AND WELL

AMPLIFIER = {"ota_width": 0.13, "ota_offset": -0.003, "ota_top": 0.79, "ota_top_width": 0.09,
             "ota_bottom_width": 0.05, "ota_early": 12.0}
DOWN = {"down_zone": 5.6e-9, "down_diode_is": 4.5e-6, "down_diode_vth": 0.57, "down_diode_n": 1.45,
        "down_gain": 12.5, "down_cap": 8e-6, "down_sharp": 1.5, "down_r": 16e3}
UP = {"up_zone": 4.6e-9, "up_diode_a": 1.4e-8, "up_diode_v": 0.3, "up_diode_n": 1.7, "up_source_is": 7e-7,
      "up_source_vth": 0.39, "up_source_n": 1.52, "up_copy_is": 2e-6, "up_copy_vth": 0.5, "up_copy_n": 1.54,
      "up_sharp": 4.6}


def test_balance_offset_zeroes_the_pair():
    offset = model.balance_offset(-0.002, 0.33, AMPLIFIER)
    current = model.amplifier_current(-0.002, 0.33, 1e-6, dict(AMPLIFIER, ota_offset=offset))
    assert abs(current) < 1e-15


def test_up_catch_fit_recovers_ratio_and_slope():
    drv, drain = (axis.ravel() for axis in np.meshgrid(np.arange(0.0, 0.3, 0.025), [3e-7, 6e-7]))
    current = 1.8 * drain * np.exp(-drv / (1.2 * VT))
    found, rms = model.fit_up_catch(drv, drain, current, VT)
    assert rms < 1e-3
    assert found["up_catch_ratio"] == pytest.approx(1.8, rel=0.01)
    assert found["up_catch_n"] == pytest.approx(1.2, rel=0.01)


def down_grid():
    return (axis.ravel() for axis in np.meshgrid(np.linspace(0.3, 0.6, 13), [0.02, 0.05, 0.1, 0.4, 0.8]))


def up_grid():
    return (axis.ravel() for axis in np.meshgrid(np.linspace(0.2, 0.8, 25), [0.6, 0.8]))


def fit_down_output(pd, g):
    return model.fit_down_output(pd, g, model.down_current(pd, g, DOWN, VT), DOWN, VT)


def fit_up_output(drop, vsg):
    return model.fit_up_output(drop, vsg, model.up_current(drop, vsg, UP, VT), UP, VT)


# each gate path fit on its own curve: the fit, and the values it must give back with their tolerance
PATH_FITS = {
    "down diode": (lambda pd=np.linspace(0.0, 0.6, 49): model.fit_down_load(pd, model.down_load(pd, DOWN, VT), VT),
                   {"down_zone": pytest.approx(5.6e-9, rel=0.05), "down_diode_vth": pytest.approx(0.57, abs=0.01)}),
    "down mirror": (lambda: fit_down_output(*down_grid()),
                    {"down_gain": pytest.approx(12.5, rel=0.05), "down_r": pytest.approx(16e3, rel=0.05)}),
    "up diode": (lambda drop=np.linspace(0.0, 0.9, 37): model.fit_up_load(drop, model.up_load(drop, UP, VT), VT),
                 {"up_zone": pytest.approx(4.6e-9, rel=0.05), "up_diode_v": pytest.approx(0.3, abs=0.01)}),
    "up output": (lambda: fit_up_output(*up_grid()), {"up_source_vth": pytest.approx(0.39, abs=0.01)}),
}


@pytest.mark.parametrize("name", PATH_FITS)
def test_gate_path_fits_recover_their_parameters(name):
    run, expected = PATH_FITS[name]
    found, rms = run()
    assert rms < 0.01
    assert {key: found[key] for key in expected} == expected


@pytest.mark.parametrize("fit", [
    lambda current: model.fit_up_catch(np.linspace(0, 0.3, 13), np.full(13, 3e-7), current, VT),
    lambda current: model.fit_down_load(np.linspace(0, 0.6, 13), current, VT),
    lambda current: model.fit_down_output(np.linspace(0.3, 0.6, 13), np.full(13, 0.5), current, DOWN, VT),
    lambda current: model.fit_up_load(np.linspace(0, 0.9, 13), current, VT),
    lambda current: model.fit_up_output(np.linspace(0.2, 0.8, 13), np.full(13, 0.8), current, UP, VT),
])
def test_path_fit_without_current_fails(fit):
    with pytest.raises(ModelError, match="no current"):
        fit(np.full(13, 1e-12))


def test_well_fits_recover_steering_and_pull_up():
    truth = {"well_copy_a": 5e-8, "well_copy_v": 0.42, "well_copy_n": 1.4, "well_threshold": 9e-8,
             "well_knee": 2e-9, "well_gain": 1.0, "steer_ratio": 2.6, "steer_n": 1.33, "clamp_v": 0.51,
             "r_well": 2e6, "junction_i": 1.5e-7, "junction_n": 1.37}
    drv, drop = (axis.ravel() for axis in np.meshgrid(np.arange(0.0, 0.8, 0.02), np.arange(0.0, 0.61, 0.05)))
    start = dict(truth, well_copy_a=4e-8, well_threshold=1e-7, steer_ratio=2.0, steer_n=1.5)
    found, rms = model.fit_well(drv, drop, model.well_down(drv, drop, truth, VT), VT, start)
    assert rms < 0.01
    assert found["steer_ratio"] == pytest.approx(2.6, rel=0.05)

    drop = np.arange(0.05, 0.61, 0.05)
    found, rms = model.fit_restore(drop, model.well_restore(drop, truth, VT), 0.51, VT)
    assert rms < 1e-3
    assert found["r_well"] == pytest.approx(2e6, rel=0.01)


def test_path_run_with_a_stray_quiet_copy_fails(tmp_path):
    corner = model.Corner("typ", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    write_op(tmp_path / "ota_paths.op", {"vin": 1.2, "drv": 0.33, "g": 0.4})
    fb = np.linspace(0.2, 0.4, 81)
    vectors = {"i(vg)": np.zeros(81), "i(equiet)": np.zeros(81), "v(drv)": np.full(81, 0.33),
               "v(xota.pd)": np.zeros(81), "v(xota.pu)": np.full(81, 1.2), "v(quietdrv)": np.full(81, 0.45)}
    write_wave(tmp_path / "ota_paths_0.dat", "v-sweep", fb, vectors)
    with pytest.raises(ModelError, match="strays"):
        model.path_sweeps(corner)


def test_missing_path_run_fails(tmp_path):
    corner = model.Corner("typ", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ModelError, match="missing"):
        model.path_parameters(corner, {"tail_base": 6.6e-7, "tail_gain": 0.93})


# ZERO TRACKING

REPLICA = {"replica_is": 2e-8, "replica_vth": 0.55, "replica_n": 1.45}
TRACK = {"track_gain": 11.0, "track_is": 1.2e-7}


def test_tracking_conductance_is_the_slope_of_its_current():
    copy = np.logspace(-10, -6, 9)
    u = model.track_drive(copy, TRACK)
    assert model.ekv(u) * TRACK["track_is"] == pytest.approx(copy, rel=1e-9)
    slope = (model.track_current(u, 1e-5, TRACK, VT) - model.track_current(u, -1e-5, TRACK, VT)) / 2e-5
    assert slope == pytest.approx(model.track_conductance(copy, TRACK, VT), rel=1e-4)
    assert model.track_current(u, 0.3, TRACK, VT) == pytest.approx(TRACK["track_gain"] * copy, rel=1e-3)
    assert model.track_conductance(1e-12, TRACK, VT) == pytest.approx(11.0 * 1e-12 / VT, rel=1e-3)


def test_tracking_fit_recovers_gain_and_diode():
    copy = model.track_copy(np.linspace(0.6, 0.95, 36), REPLICA, VT)
    found, rms = model.fit_track(copy, model.track_conductance(copy, TRACK, VT), VT)
    assert rms < 1e-3
    assert found["track_gain"] == pytest.approx(11.0, rel=0.02)
    assert found["track_is"] == pytest.approx(1.2e-7, rel=0.05)


@pytest.mark.parametrize("garble, message", [
    (lambda conductance: np.zeros(conductance.size), "no conductance"),
    (lambda conductance: conductance * np.where(np.arange(conductance.size) % 2, 3.0, 1.0), "residual"),
])
def test_tracking_fit_refuses_what_it_cannot_follow(garble, message):
    copy = model.track_copy(np.linspace(0.6, 0.95, 36), REPLICA, VT)
    with pytest.raises(ModelError, match=message):
        model.fit_track(copy, garble(model.track_conductance(copy, TRACK, VT)), VT)


def test_tracking_lag_recovers_its_time_constant():
    freq = np.logspace(3, 8, 51)
    tau, rms = model.fit_lag(freq, 1.2 / (1 + 2j * np.pi * freq * 0.6e-6), "synthetic lag")
    assert rms < 1e-4
    assert tau == pytest.approx(0.6e-6, rel=1e-3)


@pytest.mark.parametrize("transfer, message", [
    (lambda omega: 1.2 / (1 + 1j * omega * 0.6e-6) ** 2, "residual"),
    (lambda omega: np.zeros(omega.size), "no response"),
])
def test_tracking_lag_refuses_what_it_cannot_follow(transfer, message):
    freq = np.logspace(3, 8, 51)
    with pytest.raises(ModelError, match=message):
        model.fit_lag(freq, transfer(2 * np.pi * freq), "synthetic lag")


KNOWN = dict(REPLICA, r_z=40e3, pass_is=1e-6, pass_vth=0.5, pass_n=1.4, pass_lambda=0.1)


def tracking_run(folder, conductance):
    """The tracking run's files: CZ 2 mV below and above VOUT as G sweeps down from VIN, and TG's lag."""
    write_op(folder / "ota_track.op", {"vin": 1.2, "vout": 0.9, "xota.cz": 0.9})
    g = np.arange(1.2, 0.295, -0.01)
    current = conductance(1.2 - g) * model.TRACK_DELTA
    write_wave(folder / "ota_track.dat", "v-sweep", np.concatenate([g, g]),
               {"i(vcz)": np.concatenate([current, -current])})
    freq = np.logspace(3, 8, 51)
    write_wave(folder / "ota_track_ac.dat", "frequency", freq, {"v(xota.tg)": 1.1 / (1 + 2j * np.pi * freq * 0.6e-6)})
    return model.Corner("typ", 1.2, 27.0, folder / "header.spice", folder / "cells.spice", folder)


def branch_conductance(vsg):
    return 1 / 40e3 + model.track_conductance(model.track_copy(vsg, REPLICA, VT), TRACK, VT)


def test_tracking_run_is_read_and_fitted(tmp_path):
    found, _ = model.track_parameters(tracking_run(tmp_path, branch_conductance), KNOWN, [0.05, 0.5, 0.37])
    assert found == pytest.approx(dict(TRACK, track_lag=0.6e-6), rel=0.05)


def test_tracking_run_that_disagrees_with_rz_fails(tmp_path):
    corner = tracking_run(tmp_path, lambda vsg: np.full(vsg.size, 1 / 20e3))
    with pytest.raises(ModelError, match="against Rz"):
        model.track_parameters(corner, KNOWN, [0.05, 0.5, 0.37])


def test_missing_tracking_run_fails(tmp_path):
    corner = model.Corner("typ", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ModelError, match="missing"):
        model.track_parameters(corner, {"r_z": 40e3}, [0.05, 0.5, 0.37])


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
