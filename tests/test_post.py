import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from cases.synthetic import GOOD_OP, figures_of, point_line, pulse_wave, run_deck, settling, write_log, write_op, write_wave

ROOT = Path(__file__).resolve().parents[1]


def tran_folder(folder, bench, levels, tstop=3e-4, tsettle=2.5e-4, drift=0.0):
    """One settled transient a point, VOUT ending at each level."""
    lines = []
    for k, level in enumerate(levels):
        time, vout = settling(level, tstop)
        write_wave(folder / f"{bench}_{k}.dat", "time", time, {"v(vout)": vout + drift * time})
        lines.append(point_line(bench, k, tstop=tstop, tsettle=tsettle))
    write_log(folder, lines)
    return folder


def reg_levels(low_at, high_at):
    levels = [0.90 + 0.001 * k for k in range(20)]
    levels[low_at], levels[high_at] = 0.87, 0.93
    return levels


# TYP AND REG

def test_typ_settled_mean(tmp_path, capsys):
    code, figures, _ = figures_of("typ", tran_folder(tmp_path, "typ", [0.9]), capsys)
    # a mean over the whole run would read 6 mV low, from the rise at the start
    assert code == 0 and figures["vout_v"] == pytest.approx(0.9, abs=1e-5)


def test_typ_drifting_fails(tmp_path, capsys):
    code, figures, err = figures_of("typ", tran_folder(tmp_path, "typ", [0.9], drift=200.0), capsys)
    assert code == 1 and np.isnan(figures["vout_v"])
    assert "not settled, VOUT moves 0.2 mV/us" in err


def test_typ_oscillating_fails(tmp_path, capsys):
    # no net drift, 40 mV peak to peak
    time = np.linspace(0, 3e-4, 30001)
    write_wave(tmp_path / "typ_0.dat", "time", time, {"v(vout)": 0.9 + 0.02 * np.sin(2 * np.pi * 1e6 * time)})
    write_log(tmp_path, [point_line("typ", 0, tstop=3e-4, tsettle=2.5e-4)])
    code, figures, err = figures_of("typ", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["vout_v"])
    assert re.search(r"VOUT swings 4\d\.\d mV about its trend", err)


@pytest.mark.parametrize("low_at, high_at", [(0, 19), (19, 0)])
def test_reg_picks_extremes_in_either_order(tmp_path, capsys, low_at, high_at):
    code, figures, _ = figures_of("reg", tran_folder(tmp_path, "reg", reg_levels(low_at, high_at)), capsys)
    assert code == 0
    assert figures["vout_min_v"] == pytest.approx(0.87, abs=1e-5)
    assert figures["vout_max_v"] == pytest.approx(0.93, abs=1e-5)


def test_reg_from_ngspice(tmp_path, capsys):
    code, figures, _ = figures_of("reg", run_deck("reg_rc.sp", tmp_path), capsys)
    assert code == 0
    # VOUT = 0.8 VIN - 1.6 kOhm ILOAD
    assert figures["vout_min_v"] == pytest.approx(0.8 * 1.0 - 1.6e3 * 2e-4, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(0.8 * 1.5 - 1.6e3 * 1e-6, abs=1e-6)


def test_reg_aborted_point_fails(tmp_path, capsys):
    folder = run_deck("reg_rc.sp", tmp_path, {"let abort_point = -1": "let abort_point = 7"})
    code, figures, err = figures_of("reg", folder, capsys)
    assert code == 1
    assert np.isnan(figures["vout_min_v"]) and np.isnan(figures["vout_max_v"])
    assert "point 7 (vin=1.1 iload=5e-05): ngspice logged" in err
    assert set(re.findall(r"point (\d+)", err)) == {"7"}


def test_reg_aborted_point_fails_on_its_file_alone(tmp_path, capsys):
    folder = run_deck("reg_rc.sp", tmp_path, {"let abort_point = -1": "let abort_point = 7"})
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "POINT" in line))
    code, figures, err = figures_of("reg", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_min_v"])
    assert re.search(r"point 7 \(vin=1.1 iload=5e-05\): stopped at 5\.\d+e-06 s, before tstop 3e-05 s", err)


def test_reg_missing_and_garbled_points_fail(tmp_path, capsys):
    folder = tran_folder(tmp_path, "reg", reg_levels(3, 4))
    (folder / "reg_5.dat").unlink()
    text = (folder / "reg_11.dat").read_text()
    (folder / "reg_11.dat").write_text(text[: text.index("\n", len(text) // 2) + 7])
    code, figures, err = figures_of("reg", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_min_v"]) and np.isnan(figures["vout_max_v"])
    assert "point 5: reg_5.dat: missing" in err
    assert "point 11: reg_11.dat: cut short" in err


def test_reg_short_log_fails(tmp_path, capsys):
    folder = tran_folder(tmp_path, "reg", reg_levels(3, 4))
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if " 19 " not in line))
    code, figures, err = figures_of("reg", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_min_v"])
    assert "19 POINT lines for reg, 20 needed (missing 19)" in err


def test_node_above_vin_fails(tmp_path, capsys):
    # a false operating point of res_xhigh_po can leave the gate far above VIN while VOUT looks right
    time, vout = settling(0.9, 3e-4)
    supply = np.full(time.size, 1.2)
    for gate, good in ((1.25, True), (48e3, False), (-0.3, False)):
        write_wave(tmp_path / "typ_0.dat", "time", time,
                   {"v(vout)": vout, "v(vin)": supply, "v(xdut.g)": np.full(time.size, gate)})
        write_log(tmp_path, [point_line("typ", 0, tstop=3e-4, tsettle=2.5e-4)])
        code, figures, err = figures_of("typ", tmp_path, capsys)
        if good:
            assert code == 0 and figures["vout_v"] == pytest.approx(0.9, abs=1e-5)
        else:
            assert code == 1 and np.isnan(figures["vout_v"]) and "v(xdut.g)" in err and "outside the rails" in err


# OPERATING POINT

# the false operating point met at ss, 70 C, VIN 1.5 V, 10 uA: driver source at 64 MV, booster source at 5 kV,
# VOUT below ground, while VIN and the gate look plausible
FALSE_OP = GOOD_OP | {"vin": 1.5, "xdut.xota.sd": 64e6, "xdut.xota.sb": 5e3, "vout": -0.43, "xdut.g": 1.5}


def test_operating_point_at_kilovolts_fails_a_transient(tmp_path, capsys):
    folder = tran_folder(tmp_path, "typ", [0.9])
    write_op(folder / "typ_0.op", FALSE_OP)
    code, figures, err = figures_of("typ", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_v"])
    assert "operating point has xdut.xota.sd at 6.4e+07 V with the highest driven node at 1.5 V" in err
    assert "(3 nodes outside)" in err


def test_operating_point_at_kilovolts_fails_an_ac_bench(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path)
    listing = (folder / "loop_0.op").read_text()
    (folder / "loop_0.op").write_text(listing.replace("n3 = 0.000000e+00", "n3 = 2.500000e+03"))
    code, figures, err = figures_of("loop", folder, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and "operating point has n3 at 2500 V" in err


@pytest.mark.parametrize("node, value, good", [("xdut.g", 1.29, True), ("xdut.g", 1.31, False),
                                               ("vout", -0.09, True), ("vout", -0.11, False)])
def test_operating_point_rail_margin(tmp_path, capsys, node, value, good):
    folder = tran_folder(tmp_path, "typ", [0.9])
    write_op(folder / "typ_0.op", GOOD_OP | {node: value})
    code, _, err = figures_of("typ", folder, capsys)
    assert (code == 0) == good, err


def test_operating_point_at_start_up_bounded_by_reference(tmp_path, capsys):
    # VIN starts at 0 V while the 0.3 V reference is already driven
    folder = tran_folder(tmp_path, "typ", [0.9])
    write_op(folder / "typ_0.op", {"vin": 0.0, "ref": 0.3, "refsrc": 0.3, "vout": 1e-3})
    assert figures_of("typ", folder, capsys)[0] == 0
    write_op(folder / "typ_0.op", {"vin": 0.0, "refsrc": 0.3, "vout": 1e-3})
    code, _, err = figures_of("typ", folder, capsys)
    assert code == 1 and "refsrc at 0.3 V with the highest driven node at 0 V" in err


def test_operating_point_bounded_by_test_supply(tmp_path, capsys):
    # the test domain runs at 1.8 V above a 1.2 V VIN; without vtest in the listing the same node fails
    folder = tran_folder(tmp_path, "typ", [0.9])
    write_op(folder / "typ_0.op", GOOD_OP | {"vtest": 1.8, "xdut.xsink.nd": 1.75})
    assert figures_of("typ", folder, capsys)[0] == 0
    write_op(folder / "typ_0.op", GOOD_OP | {"xdut.xsink.nd": 1.75})
    code, _, err = figures_of("typ", folder, capsys)
    assert code == 1 and "xdut.xsink.nd at 1.75 V" in err


def test_operating_point_missing_or_without_supply_fails(tmp_path, capsys):
    folder = tran_folder(tmp_path, "typ", [0.9])
    (folder / "typ_0.op").unlink()
    code, figures, err = figures_of("typ", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_v"]) and "typ_0.op: missing" in err
    # what 'print all' leaves when an earlier save hid the nodes
    (folder / "typ_0.op").write_text("all = 1.200000e+00\n")
    code, _, err = figures_of("typ", folder, capsys)
    assert code == 1 and "typ_0.op lists no driven node (vin, vtest, ref)" in err


def initial_solution_log(folder, nodes):
    rows = [f"{name:<38}{value:>12g}" for name, value in nodes.items()]
    text = ["Initial Transient Solution", "--------------------------", "", "Node" + " " * 35 + "Voltage",
            "----" + " " * 35 + "-------"] + rows + ["", "", point_line("selftest", 0)]
    Path(folder, "run.log").write_text("\n".join(text) + "\n")


def test_selftest_checks_its_initial_solution(tmp_path, capsys):
    # the co-simulated controller runs once a session, so the listing is the log's initial solution
    initial_solution_log(tmp_path, GOOD_OP | {"vtest": 1.8, "xdut.xsink.nd": 1.7})
    code, figures, _ = figures_of("selftest", tmp_path, capsys)
    assert code == 0 and figures == {}
    initial_solution_log(tmp_path, FALSE_OP)
    code, _, err = figures_of("selftest", tmp_path, capsys)
    assert code == 1 and "operating point has xdut.xota.sd at 6.4e+07 V" in err


def test_every_point_of_a_sweep_is_checked(tmp_path, capsys):
    folder = run_deck("reg_rc.sp", tmp_path)
    listing = folder / "reg_13.op"
    listing.write_text(re.sub(r"^vout = .*$", "vout = -4.000000e+00", listing.read_text(), flags=re.M))
    code, figures, err = figures_of("reg", folder, capsys)
    assert code == 1 and np.isnan(figures["vout_min_v"]) and "operating point has vout at -4 V" in err
    assert set(re.findall(r"point (\d+)", err)) == {"13"}


def test_point_without_tsettle_fails(tmp_path, capsys):
    folder = tran_folder(tmp_path, "typ", [0.9])
    write_log(folder, [point_line("typ", 0, tstop=3e-4)])
    code, _, err = figures_of("typ", folder, capsys)
    assert code == 1 and "POINT line has no tsettle" in err


# CURRENTS AND DRIVE

@pytest.fixture(scope="module")
def supply_runs(tmp_path_factory):
    return {bench: run_deck("supply_rc.sp", tmp_path_factory.mktemp(bench), {"set bench = iq": f"set bench = {bench}"})
            for bench in ("iq", "ignd")}


def test_iq_from_ngspice(supply_runs, capsys):
    # VIN 1.2 V through 1 kOhm to VOUT = 1.071 V
    code, figures, _ = figures_of("iq", supply_runs["iq"], capsys)
    assert code == 0 and figures["iq_ua"] == pytest.approx(129.0, abs=1e-3)


def test_ignd_from_ngspice(supply_runs, capsys):
    code, figures, _ = figures_of("ignd", supply_runs["ignd"], capsys)
    assert code == 0 and figures["ignd_ua"] == pytest.approx(129.0 - 10.0, abs=1e-3)


def test_ignd_without_iload_fails(supply_runs, tmp_path, capsys):
    for name in ("ignd_0.dat",):
        (tmp_path / name).write_bytes((supply_runs["ignd"] / name).read_bytes())
    write_log(tmp_path, [point_line("ignd", 0, tstop=2e-4, tsettle=1e-4)])
    code, figures, err = figures_of("ignd", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["ignd_ua"]) and "no iload" in err


def test_iq_supply_absorbing_reads_negative(tmp_path, capsys):
    time, vout = settling(0.9, 3e-4)
    write_wave(tmp_path / "iq_0.dat", "time", time, {"v(vout)": vout, "i(vsupply)": np.full(time.size, 1.5e-6)})
    write_log(tmp_path, [point_line("iq", 0, tstop=3e-4, tsettle=2.5e-4)])
    code, figures, _ = figures_of("iq", tmp_path, capsys)
    assert code == 0 and figures["iq_ua"] == pytest.approx(-1.5)


def test_iq_with_two_currents_fails(tmp_path, capsys):
    time, vout = settling(0.9, 3e-4)
    current = np.full(time.size, -1.5e-6)
    write_wave(tmp_path / "iq_0.dat", "time", time, {"v(vout)": vout, "i(vsupply)": current, "i(vtest)": current})
    write_log(tmp_path, [point_line("iq", 0, tstop=3e-4, tsettle=2.5e-4)])
    code, figures, err = figures_of("iq", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["iq_ua"]) and "2 branch currents" in err


@pytest.fixture(scope="module")
def drive_run(tmp_path_factory):
    return run_deck("drive_rc.sp", tmp_path_factory.mktemp("drive"))


def ramp_folder(folder, vout_of_load, tend=7.5e-4):
    """A settled 10 uA point, then a 1 uA/us load ramp from 150 us, VOUT a function of load."""
    time = np.linspace(0.0, tend, 7501)
    load = 1e-5 + np.clip(time - 1.5e-4, 0.0, None)
    write_wave(folder / "mc_0.dat", "time", time, {"v(vout)": vout_of_load(load)})
    write_log(folder, [point_line("mc", 0, iload=1e-5, tsettle=1e-4, tstop=1.5e-4, tramp=1.5e-4, rate=1,
                                  tend=tend)])
    return folder


def test_mc_from_ngspice(drive_run, capsys):
    # VOUT = 1.08 V - 900 Ohm ILOAD reaches 0.855 V at 250 uA, 25 times the 10 uA point
    code, figures, _ = figures_of("mc", drive_run, capsys)
    assert code == 0
    assert figures["vout_v"] == pytest.approx(1.071, abs=1e-5)
    assert figures["drive_ua"] == pytest.approx(250.0, abs=0.5)
    assert figures["drive_margin"] == pytest.approx(25.0, abs=0.05)


def test_mc_drive_beyond_ramp_fails(tmp_path, capsys):
    code, figures, err = figures_of("mc", ramp_folder(tmp_path, lambda load: 1.08 - 100 * load), capsys)
    assert code == 1
    assert figures["vout_v"] == pytest.approx(1.079, abs=1e-5)
    assert np.isnan(figures["drive_ua"]) and np.isnan(figures["drive_margin"])
    assert "stays above 0.855 V up to 610 uA" in err


def test_mc_ramp_cut_short_fails(tmp_path, capsys):
    folder = ramp_folder(tmp_path, lambda load: 1.08 - 900 * load)
    write_log(folder, [point_line("mc", 0, iload=1e-5, tsettle=1e-4, tstop=1.5e-4, tramp=1.5e-4, rate=1,
                                  tend=9e-4)])
    code, figures, err = figures_of("mc", folder, capsys)
    assert code == 1 and np.isnan(figures["drive_ua"]) and "before tend" in err


def test_mc_collapse_past_the_drive_limit(tmp_path, capsys):
    # VOUT collapses below ground past 300 uA and wanders there, after the figure is taken
    def vout(load):
        return np.where(load <= 3e-4, 1.08 - 900 * load, -0.6 + 0.2 * np.sin(load * 1e5))
    code, figures, _ = figures_of("mc", ramp_folder(tmp_path, vout), capsys)
    assert code == 0 and figures["drive_ua"] == pytest.approx(250.0, abs=0.2)



# LOAD STEP

STEP = {"tpre": 1e-5, "tstep": 2e-5, "tsettle": 8e-5, "tstop": 1e-4, "vlow": 0.855, "vhigh": 0.945}

# a 150 mV dip, releases peaking 60 and 90 mV up, a 280 mV wake-up dip
STEP_PEAKS = (0.75, 0.96, 0.99, 0.62)

# VIN - NW of each point: its depth, and how far NW then rises above VIN
STEP_WELLS = ((0.0, 0.0), (0.02, 0.0), (0.06, 0.01), (0.03, 0.0))


def well_bias(time, depth, above):
    """VIN - NW, out to depth 3 us after the edge and back at 15 us, then NW above VIN by above at 20 us.

    Each 5 mV crossing lies inside a straight segment, so interpolating between samples finds it exactly.
    """
    corners = STEP["tstep"] + np.array([1, 3, 15, 20, 30]) * 1e-6
    return np.interp(time, corners, [0.0, depth, 0.0, -above, 0.0])


def step_folder(folder, peaks=STEP_PEAKS, keys=STEP, wells=STEP_WELLS, drop=None):
    lines = []
    for k, peak in enumerate(peaks):
        time, vout = pulse_wave(0.9, peak, STEP["tstep"], STEP["tstop"])
        vectors = {"v(vout)": vout, "v(vin)": np.full(time.size, 1.2),
                   "v(xdut.xcore.nw)": 1.2 - well_bias(time, *wells[k])}
        if drop and k == drop[0]:
            del vectors[drop[1]]
        write_wave(folder / f"step_{k}.dat", "time", time, vectors)
        lines.append(point_line("step", k, **keys))
    write_log(folder, lines)
    return folder


def reentry_us(peak):
    # linear fall from the peak 1 us after the edge back to 0.9 V over 4 us
    return 1.0 + 4.0 * (peak - 0.945) / (peak - 0.9)


# point 2's NW is last more than 5 mV above VIN 25 us after the edge
WELL_RETURN_US = 25.0

STEP_FIGURES = {"undershoot_mv": 150.0, "overshoot_mv": 90.0, "reentry_us": reentry_us(0.99), "wakeup_mv": 280.0,
                "wake_vout_v": 0.9, "well_return_us": WELL_RETURN_US}


def assert_step_figures(figures, failed=(), read_apart=()):
    """Every figure as in STEP_FIGURES, those in failed nan, those in read_apart left to the caller."""
    for name, value in STEP_FIGURES.items():
        if name in read_apart:
            continue
        if name in failed:
            assert np.isnan(figures[name]), name
        else:
            assert figures[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("peaks", [(0.75, 0.96, 0.99, 0.62), (0.75, 0.99, 0.96, 0.62)])
def test_step_takes_worst_release_in_either_order(tmp_path, capsys, peaks):
    code, figures, _ = figures_of("step", step_folder(tmp_path, peaks), capsys)
    assert code == 0
    assert_step_figures(figures)


def test_step_wakeup_and_well_return_from_their_own_points(tmp_path, capsys):
    # wrong readings: 150 mV from point 0, 12 and 13 us from points 1 and 3, 45 us from the start of the
    # run, 14 us if NW above VIN were let pass, and 13 us with a 10 mV band
    code, figures, _ = figures_of("step", step_folder(tmp_path), capsys)
    assert code == 0
    assert figures["wakeup_mv"] == pytest.approx(280.0, abs=1e-3)
    assert figures["well_return_us"] == pytest.approx(WELL_RETURN_US, abs=1e-3)


def wake_wave(final, swing=0.0, frequency=2e6):
    """Point 3 dipping 280 mV and coming back to final, with a sine of swing peak to peak from 10 us on."""
    time = np.union1d(np.linspace(0.0, STEP["tstop"], 20001), [STEP["tstep"], STEP["tstep"] + 1e-6])
    vout = np.interp(time, [0.0, STEP["tstep"], STEP["tstep"] + 1e-6, STEP["tstep"] + 5e-6, STEP["tstop"]],
                     [0.9, 0.9, 0.62, final, final])
    ringing = time > STEP["tstep"] + 1e-5
    vout[ringing] += swing / 2 * np.sin(2 * np.pi * frequency * (time[ringing] - STEP["tstep"]))
    return time, {"v(vout)": vout, "v(vin)": np.full(time.size, 1.2)}


def test_step_wake_level_from_its_own_point(tmp_path, capsys):
    # every other point, and point 3 before its edge, sit at 0.9 V
    folder = step_folder(tmp_path)
    write_wave(folder / "step_3.dat", "time", *wake_wave(0.91))
    code, figures, _ = figures_of("step", folder, capsys)
    assert code == 0
    assert figures["wake_vout_v"] == pytest.approx(0.91, abs=1e-5)
    assert figures["wakeup_mv"] == pytest.approx(280.0, abs=1e-3)


@pytest.mark.parametrize("final", [0.80, 0.95])
def test_step_wake_oscillating_reads_its_mean_and_fails(tmp_path, capsys, final):
    folder = step_folder(tmp_path)
    write_wave(folder / "step_3.dat", "time", *wake_wave(final, swing=0.2))
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert figures["wake_vout_v"] == pytest.approx(final, abs=1e-3)
    assert_step_figures(figures, failed=("wakeup_mv",), read_apart=("wake_vout_v",))
    assert "point 3: not settled" in err


def test_step_well_inside_band_reads_zero(tmp_path, capsys):
    wells = STEP_WELLS[:2] + ((0.0049, 0.0049),) + STEP_WELLS[3:]
    code, figures, _ = figures_of("step", step_folder(tmp_path, wells=wells), capsys)
    assert code == 0 and figures["well_return_us"] == 0.0


def test_step_well_ending_outside_fails_alone(tmp_path, capsys):
    folder = step_folder(tmp_path)
    time, vout = pulse_wave(0.9, 0.99, STEP["tstep"], STEP["tstop"])
    nw = np.where(time < STEP["tstep"], 1.2, 1.192)
    write_wave(folder / "step_2.dat", "time", time, {"v(vout)": vout, "v(vin)": np.full(time.size, 1.2),
                                                       "v(xdut.xcore.nw)": nw})
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert_step_figures(figures, failed=("well_return_us",))
    assert "point 2: VIN - NW ends at 8 mV, outside 5 mV" in err


@pytest.mark.parametrize("vector", ["v(vin)", "v(xdut.xcore.nw)"])
def test_step_well_vector_missing_fails_alone(tmp_path, capsys, vector):
    code, figures, err = figures_of("step", step_folder(tmp_path, drop=(2, vector)), capsys)
    assert code == 1
    assert_step_figures(figures, failed=("well_return_us",))
    assert f"point 2: step_2.dat has no {vector}" in err


def test_step_level_before_edge_without_tpre(tmp_path, capsys):
    keys = {key: value for key, value in STEP.items() if key != "tpre"} | {"tsettle": 9e-5}
    folder = step_folder(tmp_path, keys=keys)
    # the final window is 10 us long, so the level is taken from 10 to 20 us, after this 5 mV offset
    time, vout = pulse_wave(0.9, 0.75, STEP["tstep"], STEP["tstop"])
    write_wave(folder / "step_0.dat", "time", time, {"v(vout)": vout + np.where(time < 5e-6, 0.005, 0.0)})
    code, figures, _ = figures_of("step", folder, capsys)
    assert code == 0 and figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-3)


def test_step_release_ending_outside_fails(tmp_path, capsys):
    folder = step_folder(tmp_path)
    time, _ = pulse_wave(0.9, 0.99, STEP["tstep"], STEP["tstop"])
    vout = np.where(time < STEP["tstep"], 0.9, 0.95 - 0.05 * np.exp(-(time - STEP["tstep"]) / 2e-6))
    write_wave(folder / "step_2.dat", "time", time, {"v(vout)": vout})
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert_step_figures(figures, failed=("overshoot_mv", "reentry_us", "well_return_us"))
    assert "point 2: VOUT ends outside 0.855 to 0.945 V" in err


def test_step_unsettled_before_edge_fails(tmp_path, capsys):
    folder = step_folder(tmp_path)
    time, vout = pulse_wave(0.9, 0.75, STEP["tstep"], STEP["tstop"])
    write_wave(folder / "step_0.dat", "time", time, {"v(vout)": vout + np.where(time < STEP["tstep"], 200.0 * time, 0)})
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert_step_figures(figures, failed=("undershoot_mv",))
    assert "point 0: not settled" in err


def spoil_missing(path):
    path.unlink()


def spoil_cut(path):
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 7])


def spoil_garbled(path):
    lines = path.read_text().splitlines(True)
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("".join(lines))


def spoil_early_stop(path):
    lines = path.read_text().splitlines(True)
    path.write_text("".join(lines[:700]))


def spoil_unsettled_end(path):
    time, vout = pulse_wave(0.9, 0.62, STEP["tstep"], STEP["tstop"])
    ramp = np.clip(time - STEP["tsettle"] + 1e-5, 0.0, None) * 200.0
    write_wave(path, "time", time, {"v(vout)": vout - ramp, "v(vin)": np.full(time.size, 1.2)})


def spoil_rails(path):
    time, vout = pulse_wave(0.9, 0.62, STEP["tstep"], STEP["tstop"])
    write_wave(path, "time", time, {"v(vout)": vout, "v(vin)": np.full(time.size, 1.2),
                                    "v(xdut.xcore.nw)": np.full(time.size, 1.35)})


# the unsettled end still reads its mean: 4 mV below 0.9 V over the last 20 us of the ramp
@pytest.mark.parametrize("spoil, message, level", [
    (spoil_missing, "point 3: step_3.dat: missing", None),
    (spoil_cut, "point 3: step_3.dat: cut short", None),
    (spoil_garbled, "point 3: step_3.dat: line 301", None),
    (spoil_early_stop, "point 3: stopped at", None),
    (spoil_unsettled_end, "point 3: not settled, VOUT moves -0.2 mV/us", 0.896),
    (spoil_rails, "point 3: v(xdut.xcore.nw) is 1.35 V", None),
])
def test_step_wakeup_failing_fails_alone(tmp_path, capsys, spoil, message, level):
    folder = step_folder(tmp_path)
    spoil(folder / "step_3.dat")
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert_step_figures(figures, failed=("wakeup_mv",), read_apart=("wake_vout_v",))
    if level is None:
        assert np.isnan(figures["wake_vout_v"])
    else:
        assert figures["wake_vout_v"] == pytest.approx(level, abs=1e-5)
    assert message in err


def test_step_release_point_missing_takes_its_figures(tmp_path, capsys):
    folder = step_folder(tmp_path)
    (folder / "step_2.dat").unlink()
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1
    assert_step_figures(figures, failed=("overshoot_mv", "reentry_us", "well_return_us"))
    assert "point 2: step_2.dat: missing" in err


@pytest.mark.parametrize("edit, message", [
    (lambda line: "", "3 POINT lines for step, 4 needed (missing 3)"),
    (lambda line: line.replace("tstep=2e-05", "tstep=2e-05us"), "key 'tstep=2e-05us' is not name=number"),
    (lambda line: line.replace("POINT step 3", "POINT step 4"), "point index '4' outside 0 to 3"),
])
def test_step_bad_wakeup_point_line_fails(tmp_path, capsys, edit, message):
    folder = step_folder(tmp_path)
    log = folder / "run.log"
    log.write_text("".join(edit(line) if line.startswith("POINT step 3") else line
                           for line in log.read_text().splitlines(True)))
    code, figures, err = figures_of("step", folder, capsys)
    assert code == 1 and all(np.isnan(value) for value in figures.values())
    assert set(figures) == set(STEP_FIGURES)
    assert message in err


# LOOP

LOOP_RC = {"r1": 1e3, "c1": 1e-6, "r3": 1e3, "c3": 1e-9, "r2": 10e3, "c2": 1e-9, "rin": 100e3}


def loop_rc_gain(f):
    """Loop gain of loop_rc.sp in closed form: 100, one divider and three RC poles."""
    s = 2j * np.pi * f
    p = LOOP_RC
    shunt = 1 / (1 / p["rin"] + s * p["c2"])
    return 100 * shunt / (p["r2"] + shunt) / (1 + s * p["r1"] * p["c1"]) / (1 + s * p["r3"] * p["c3"])


def test_loop_from_ngspice(tmp_path, capsys):
    code, figures, _ = figures_of("loop", run_deck("loop_rc.sp", tmp_path), capsys)
    assert code == 0
    ugf = brentq(lambda f: abs(loop_rc_gain(f)) - 1, 1e3, 1e5)
    # the wrapped phase changes sign where it passes -180 degrees
    f180 = brentq(lambda f: np.angle(loop_rc_gain(f)), 2e4, 2e5)
    assert figures["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(loop_rc_gain(ugf))), abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(abs(loop_rc_gain(f180))), abs=0.1)
    # by hand: 180 - atan(11.92/0.159) - atan(11.92/159) - atan(11.92/17.5) = 52.2 degrees
    assert figures["pm_deg"] == pytest.approx(52.2, abs=0.1)


def test_loop_missing_run_fails(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path)
    (folder / "loop_0_i.dat").unlink()
    code, figures, err = figures_of("loop", folder, capsys)
    assert code == 1 and all(np.isnan(value) for value in figures.values())
    assert "loop_0_i.dat: missing" in err


def test_loop_runs_not_swapped_fail(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path, {"alter vprobe ac = 0\nalter iprobe ac = 1\n": ""})
    code, figures, err = figures_of("loop", folder, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and "sources were not swapped" in err


def test_loop_sweep_too_coarse_fails(tmp_path, capsys):
    # a resonance of Q 20 at 50 kHz, 5 points a decade; with v2 = i1 = i2 = 0 the formula gives v1 / (1 - v1)
    freq = np.geomspace(10, 1e7, 31)
    s = 1j * freq / 5e4
    gain = 1000 / (1 + 1j * freq / 100) / (1 + s / 20 + s ** 2)
    zero = np.zeros(freq.size, dtype=complex)
    write_wave(tmp_path / "loop_0_v.dat", "frequency", freq, {"v(x)": gain / (1 + gain), "i(vprobe)": zero})
    write_wave(tmp_path / "loop_0_i.dat", "frequency", freq, {"v(x)": zero, "i(vprobe)": zero})
    write_log(tmp_path, [point_line("loop", 0)])
    code, figures, err = figures_of("loop", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and "too coarse a sweep" in err


def test_loop_phase_jump_far_below_unity_is_ignored(tmp_path, capsys):
    # poles at 1 kHz and 3 MHz with a gain of 1000, and a phase jump of 150 degrees at 300 MHz,
    # where |T| is under -80 dB
    freq = np.geomspace(10, 1e9, 81)
    gain = 1000 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 3e6)
    gain[freq > 2.5e8] *= np.exp(1j * np.deg2rad(150))
    ugf = brentq(lambda f: abs(1000 / (1 + 1j * f / 1e3) / (1 + 1j * f / 3e6)) - 1, 1e5, 1e7)
    expected = 180 - np.degrees(np.arctan(ugf / 1e3) + np.arctan(ugf / 3e6))
    zero = np.zeros(freq.size, dtype=complex)
    write_wave(tmp_path / "loop_0_v.dat", "frequency", freq, {"v(x)": gain / (1 + gain), "i(vprobe)": zero})
    write_wave(tmp_path / "loop_0_i.dat", "frequency", freq, {"v(x)": zero, "i(vprobe)": zero})
    write_log(tmp_path, [point_line("loop", 0)])
    code, figures, err = figures_of("loop", tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)


def test_loop_phase_jump_near_unity_still_fails(tmp_path, capsys):
    # the same jump at 10 MHz, where |T| is still about -32 dB, fails as too coarse a sweep
    freq = np.geomspace(10, 1e9, 81)
    gain = 1000 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 3e6)
    gain[freq > 1e7] *= np.exp(1j * np.deg2rad(150))
    zero = np.zeros(freq.size, dtype=complex)
    write_wave(tmp_path / "loop_0_v.dat", "frequency", freq, {"v(x)": gain / (1 + gain), "i(vprobe)": zero})
    write_wave(tmp_path / "loop_0_i.dat", "frequency", freq, {"v(x)": zero, "i(vprobe)": zero})
    write_log(tmp_path, [point_line("loop", 0)])
    code, figures, err = figures_of("loop", tmp_path, capsys)
    assert code == 1 and "too coarse a sweep" in err


def test_loop_series_source_turned_round_fails(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path, {"vprobe x fb dc 0 ac 1": "vprobe fb x dc 0 ac 1"})
    code, figures, err = figures_of("loop", folder, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"])
    assert "|T| never falls through 1" in err


@pytest.mark.xfail(strict=True, reason="a shunt source turned round gives a plausible loop gain (53.1 degrees "
                   "for 52.2); the two files alone cannot show which way it points")
def test_loop_shunt_source_turned_round_fails(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path, {"iprobe 0 x dc 0 ac 0": "iprobe x 0 dc 0 ac 0"})
    code, _, _ = figures_of("loop", folder, capsys)
    assert code == 1


@pytest.mark.xfail(strict=True, reason="a shunt source on the far side of the series source gives 18.7 degrees "
                   "for 52.2; the files do not say where it was placed")
def test_loop_shunt_source_on_far_side_fails(tmp_path, capsys):
    folder = run_deck("loop_rc.sp", tmp_path, {"iprobe 0 x dc 0 ac 0": "iprobe 0 fb dc 0 ac 0"})
    code, _, _ = figures_of("loop", folder, capsys)
    assert code == 1


# START-UP AND SUPPLY REJECTION

@pytest.mark.parametrize("bench", ["startup", "startslow"])
def test_vout_at_tread(tmp_path, capsys, bench):
    time = np.linspace(0, 5e-4, 501)
    write_wave(tmp_path / f"{bench}_0.dat", "time", time, {"v(vout)": np.minimum(time / 2e-4, 1.0) * 0.9})
    write_log(tmp_path, [point_line(bench, 0, tread=1.5e-4, tstop=5e-4)])
    code, figures, _ = figures_of(bench, tmp_path, capsys)
    assert code == 0 and figures["vout_v"] == pytest.approx(0.675)


def test_startup_stopped_early_fails(tmp_path, capsys):
    time = np.linspace(0, 2e-4, 201)
    write_wave(tmp_path / "startup_0.dat", "time", time, {"v(vout)": np.full(time.size, 0.9)})
    write_log(tmp_path, [point_line("startup", 0, tread=1.5e-4, tstop=5e-4)])
    code, figures, err = figures_of("startup", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["vout_v"]) and "before tstop" in err


def test_psrr_from_ngspice(tmp_path, capsys):
    # 1 kOhm and 5 uF: 10 log10(1 + (2 pi 1 kHz 5 ms)^2)
    code, figures, _ = figures_of("psrr", run_deck("psrr_rc.sp", tmp_path), capsys)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(10 * np.log10(1 + (2 * np.pi * 5.0) ** 2), abs=0.02)


def test_psrr_at_fread(tmp_path, capsys):
    folder = run_deck("psrr_rc.sp", tmp_path, {"POINT psrr 0 vin=1.2": "POINT psrr 0 vin=1.2 fread=1e4"})
    code, figures, _ = figures_of("psrr", folder, capsys)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(10 * np.log10(1 + (2 * np.pi * 50.0) ** 2), abs=0.02)


# COMMAND

def test_command_reads_signoff_dir(tmp_path):
    tran_folder(tmp_path, "typ", [0.9])
    result = subprocess.run([sys.executable, "-m", "bunlo.post", "typ"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert result.stdout.startswith("vout_v = 0.9")


def test_command_without_folder_or_with_unknown_bench(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    for arguments in (["typ"], ["gain", "--dir", str(tmp_path)]):
        result = subprocess.run([sys.executable, "-m", "bunlo.post", *arguments], cwd=ROOT, capture_output=True,
                                text=True, env=environment)
        assert result.returncode == 2 and result.stdout == ""


# WELL BIAS

WELL_LOADS = [1e-6, 10e-6, 100e-6, 200e-6, 300e-6, 400e-6, 600e-6, 800e-6, 1e-3, 1.5e-3, 2e-3]


def well_folder(folder, biases, references, junctions, drop=None):
    """One settled point a load at VIN 1.0 V, with NW, NA and the junction current given."""
    lines = []
    for k, load in enumerate(WELL_LOADS):
        time, vout = settling(0.9, 2e-4)
        flat = np.ones(time.size)
        vectors = {"v(vout)": vout, "v(vin)": flat, "v(xdut.xcore.nw)": flat * (1 - biases[k]),
                   "v(xdut.xcore.na)": flat * (1 - references[k]), "i(ejnw)": flat * junctions[k]}
        if drop and k == drop[0]:
            del vectors[drop[1]]
        write_wave(folder / f"well_{k}.dat", "time", time, vectors)
        lines.append(point_line("well", k, iload=load, tstop=2e-4, tsettle=1.5e-4))
    write_log(folder, lines)
    return folder


@pytest.mark.parametrize("deepest", [4, 9])
def test_well_figures_in_either_order(tmp_path, capsys, deepest):
    biases = [0.0, 0.002, 0.004, 0.14, 0.25, 0.33, 0.44, 0.45, 0.46, 0.45, 0.45]
    biases[deepest], biases[13 - deepest] = 0.47, biases[deepest]
    references = [0.49] * 11
    references[deepest] = 0.40
    junctions = [-1e-11] * 3 + [1e-9 * k for k in range(8)]
    junctions[13 - deepest] = 0.25e-6
    code, figures, _ = figures_of("well", well_folder(tmp_path, biases, references, junctions), capsys)
    assert code == 0
    assert figures["idle_bias_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["forward_bias_v"] == pytest.approx(0.47, abs=1e-9)
    assert figures["clamp_reference_v"] == pytest.approx(0.40, abs=1e-9)
    assert figures["clamp_excess_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["junction_ua"] == pytest.approx(0.25, abs=1e-9)


def test_well_junction_sign(tmp_path, capsys):
    # reverse leakage of the idle well reads negative and is never the worst
    biases = [0.0] * 3 + [0.1] * 8
    junctions = [-3e-9] * 3 + [2e-9] * 8
    code, figures, _ = figures_of("well", well_folder(tmp_path, biases, [0.49] * 11, junctions), capsys)
    assert code == 0 and figures["junction_ua"] == pytest.approx(0.002, abs=1e-9)
    assert figures["clamp_excess_mv"] == pytest.approx(-390.0, abs=1e-6)


def test_well_missing_vector_or_point_fails(tmp_path, capsys):
    folder = well_folder(tmp_path, [0.1] * 11, [0.49] * 11, [1e-9] * 11, drop=(6, "v(xdut.xcore.na)"))
    code, figures, err = figures_of("well", folder, capsys)
    assert code == 1 and all(np.isnan(value) for value in figures.values())
    assert "point 6 (iload=0.0006): well_6.dat has no v(xdut.xcore.na)" in err
    (folder / "well_10.dat").unlink()
    code, _, err = figures_of("well", folder, capsys)
    assert code == 1 and "well_10.dat: missing" in err


# LOOP WITH A GATE PATH HELD ON

def write_forced_point(folder, k, pole_hz, listing):
    """A loop of gain 1000 with poles at 1 kHz and pole_hz, as the Tian probe runs give it."""
    freq = np.geomspace(10, 1e8, 141)
    gain = 1000 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / pole_hz)
    zero = np.zeros(freq.size, dtype=complex)
    write_wave(folder / f"loopforce_{k}_v.dat", "frequency", freq, {"v(x)": gain / (1 + gain), "i(vprobe)": zero})
    write_wave(folder / f"loopforce_{k}_i.dat", "frequency", freq, {"v(x)": zero, "i(vprobe)": zero})
    write_op(folder / f"loopforce_{k}.op", {**GOOD_OP, **listing})


def forced_margin_expected(pole_hz):
    gain = lambda f: 1000 / (1 + 1j * f / 1e3) / (1 + 1j * f / pole_hz)
    ugf = brentq(lambda f: abs(gain(f)) - 1, 1e4, 1e8)
    return 180 - np.degrees(np.arctan(ugf / 1e3) + np.arctan(ugf / pole_hz))


DOWN_ON = {"xota.pd": 0.45, "xota.pu": 1.2}
UP_ON = {"xota.pd": 0.0, "xota.pu": 0.7}


@pytest.mark.parametrize("down_pole, up_pole", [(3e5, 3e6), (3e6, 3e5)])
def test_loopforce_takes_the_lower_margin_in_either_order(tmp_path, capsys, down_pole, up_pole):
    write_forced_point(tmp_path, 0, down_pole, DOWN_ON)
    write_forced_point(tmp_path, 1, up_pole, UP_ON)
    write_log(tmp_path, [point_line("loopforce", 0), point_line("loopforce", 1)])
    code, figures, err = figures_of("loopforce", tmp_path, capsys)
    assert code == 0, err
    # a 300 kHz second pole leaves about 31 degrees, a 3 MHz one about 72
    assert figures["pm_down_deg"] == pytest.approx(forced_margin_expected(down_pole), abs=0.3)
    assert figures["pm_up_deg"] == pytest.approx(forced_margin_expected(up_pole), abs=0.3)
    assert figures["pm_deg"] == pytest.approx(forced_margin_expected(3e5), abs=0.3)
    assert 29 < figures["pm_deg"] < 32


@pytest.mark.parametrize("k, listing, path", [(0, {"xota.pd": 0.05, "xota.pu": 1.2}, "down"),
                                               (1, {"xota.pd": 0.0, "xota.pu": 1.15}, "up")])
def test_loopforce_path_not_conducting_fails(tmp_path, capsys, k, listing, path):
    write_forced_point(tmp_path, 0, 3e6, listing if k == 0 else DOWN_ON)
    write_forced_point(tmp_path, 1, 3e6, listing if k == 1 else UP_ON)
    write_log(tmp_path, [point_line("loopforce", 0), point_line("loopforce", 1)])
    code, figures, err = figures_of("loopforce", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and np.isnan(figures[f"pm_{path}_deg"])
    assert f"the {path} path does not conduct" in err


def test_loopforce_listing_without_the_path_node_fails(tmp_path, capsys):
    write_forced_point(tmp_path, 0, 3e6, {"xota.pu": 1.2})
    write_forced_point(tmp_path, 1, 3e6, UP_ON)
    write_log(tmp_path, [point_line("loopforce", 0), point_line("loopforce", 1)])
    code, figures, err = figures_of("loopforce", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["pm_down_deg"]) and "lists no xota.pd" in err


def test_loopforce_missing_or_garbled_point_fails(tmp_path, capsys):
    write_forced_point(tmp_path, 0, 3e6, DOWN_ON)
    write_log(tmp_path, [point_line("loopforce", 0)])
    code, figures, _ = figures_of("loopforce", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"])
    write_forced_point(tmp_path, 1, 3e6, UP_ON)
    (tmp_path / "loopforce_1_v.dat").write_text("frequency v(x)\n1 garbled\n")
    write_log(tmp_path, [point_line("loopforce", 0), point_line("loopforce", 1)])
    code, figures, _ = figures_of("loopforce", tmp_path, capsys)
    assert code == 1 and np.isnan(figures["pm_up_deg"]) and not np.isnan(figures["pm_down_deg"])
