import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from cases.synthetic import figures_of as bench_figures, point_line, write_log, write_wave

ROOT = Path(__file__).resolve().parents[1]

FREQ = np.geomspace(100, 1e9, 281)
EDGE = {"vref": 0.3, "tedge": 5e-6, "tsettle": 80e-6, "tstop": 100e-6}


def figures_of(folder, capsys):
    return bench_figures("sinkloop", folder, capsys)


def two_pole(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def probe_runs(loop):
    """Both Tian runs for a far side that drives x through a transconductance, loop gain loop.

    Conductances g_x and g_f tie x and the far side f to ground, and f injects loop (g_x + g_f) v_f
    into x. The series source sets v_x = v_f + vs, and the probe current runs from x to f.
    """
    g_x, g_f = 2e-5, 3e-5
    runs = []
    for vs, shunt in ((1.0, 0.0), (0.0, 1.0)):
        v_x, current = [], []
        for t in loop:
            matrix = np.array([[1, -1, 0], [g_x, t * (g_x + g_f), 1], [0, g_f, -1]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([vs, shunt, 0.0], dtype=complex))
            v_x.append(solution[0])
            current.append(solution[2])
        runs.append({"v(x)": np.array(v_x), "i(vprobe)": np.array(current)})
    return runs


def powerup(tau, samples=2000):
    """Follower node rising to REF with time constant tau from the start of the edge."""
    time = np.union1d(np.linspace(0, EDGE["tstop"], samples), [EDGE["tedge"]])
    rise = np.clip(time - EDGE["tedge"], 0, None)
    return time, EDGE["vref"] * (1 - np.exp(-rise / tau))


def sinkloop_folder(folder, loops, edges):
    lines = []
    for k, loop in enumerate(loops):
        voltage_run, current_run = probe_runs(loop)
        write_wave(folder / f"sinkloop_{k}_v.dat", "frequency", FREQ, voltage_run)
        write_wave(folder / f"sinkloop_{k}_i.dat", "frequency", FREQ, current_run)
        lines.append(point_line("sinkloop", k, code=15 * (1 - k)))
    for k, (time, node) in enumerate(edges, start=len(loops)):
        write_wave(folder / f"sinkloop_{k}.dat", "time", time, {"v(xsink.rs)": node, "v(vtestup)": 0 * node + 1.8})
        lines.append(point_line("sinkloop", k, code=15 * (k - len(loops)), **EDGE))
    write_log(folder, lines)
    return folder


def good_folder(folder):
    loops = (two_pole(FREQ, 100.0, 1e5, 1e7), two_pole(FREQ, 100.0, 1e5, 4e7))
    return sinkloop_folder(folder, loops, (powerup(2e-6), powerup(1e-6)))


# KNOWN ANSWERS

def test_margin_and_settling_of_the_worse_point(tmp_path, capsys):
    code, figures, err = figures_of(good_folder(tmp_path), capsys)
    assert code == 0, err
    loop = lambda f: two_pole(f, 100.0, 1e5, 1e7)
    ugf = brentq(lambda f: abs(loop(f)) - 1, 1e6, 1e8)
    margin = 180 - np.degrees(np.arctan(ugf / 1e5) + np.arctan(ugf / 1e7))
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    # 1% of the final value is reached after tau ln 100 from the start of the edge
    assert figures["settle_us"] == pytest.approx(2.0 * np.log(100), rel=0.01)


def test_positive_feedback_has_no_margin(tmp_path, capsys):
    loops = (-two_pole(FREQ, 100.0, 1e5, 1e7), two_pole(FREQ, 100.0, 1e5, 4e7))
    code, figures, _ = figures_of(sinkloop_folder(tmp_path, loops, (powerup(2e-6), powerup(1e-6))), capsys)
    assert figures["pm_deg"] < 1.0


def test_ringing_counts_until_the_last_exit(tmp_path, capsys):
    time, node = powerup(1e-6)
    # 10% ringing at 200 kHz, decaying with 4 us: its envelope drops below 1% after 4 ln 10 us
    rise = np.clip(time - EDGE["tedge"], 0, None)
    node = node + 0.1 * EDGE["vref"] * np.exp(-rise / 4e-6) * np.sin(2 * np.pi * 2e5 * rise)
    loops = (two_pole(FREQ, 100.0, 1e5, 1e7), two_pole(FREQ, 100.0, 1e5, 4e7))
    code, figures, _ = figures_of(sinkloop_folder(tmp_path, loops, (powerup(1e-6), (time, node))), capsys)
    assert code == 0
    assert 7.0 < figures["settle_us"] < 4.0 * np.log(10) + 0.1


# FAILURES

def test_missing_probe_run_fails(tmp_path, capsys):
    folder = good_folder(tmp_path)
    (folder / "sinkloop_1_i.dat").unlink()
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and "sinkloop_1_i.dat: missing" in err


def test_cut_short_transient_fails(tmp_path, capsys):
    folder = good_folder(tmp_path)
    path = folder / "sinkloop_3.dat"
    path.write_text(path.read_text()[:-40])
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and np.isnan(figures["settle_us"]) and "sinkloop_3.dat: cut short" in err


def test_missing_point_fails(tmp_path, capsys):
    folder = good_folder(tmp_path)
    log = folder / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "POINT sinkloop 2" not in line))
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and all(np.isnan(value) for value in figures.values())
    assert "missing 2" in err


def test_missing_operating_point_fails(tmp_path, capsys):
    folder = good_folder(tmp_path)
    (folder / "sinkloop_0.op").unlink()
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and np.isnan(figures["pm_deg"]) and "sinkloop_0.op: missing" in err


def test_follower_off_reference_fails(tmp_path, capsys):
    time, node = powerup(1e-6)
    loops = (two_pole(FREQ, 100.0, 1e5, 1e7), two_pole(FREQ, 100.0, 1e5, 4e7))
    folder = sinkloop_folder(tmp_path, loops, (powerup(1e-6), (time, 0.5 * node)))
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and np.isnan(figures["settle_us"]) and "ends at 0.15 V" in err


def test_unsettled_end_fails(tmp_path, capsys):
    time, node = powerup(1e-6)
    loops = (two_pole(FREQ, 100.0, 1e5, 1e7), two_pole(FREQ, 100.0, 1e5, 4e7))
    # 3 mV of drift over the final 20 us, inside the 1% band but not still
    folder = sinkloop_folder(tmp_path, loops, (powerup(1e-6), (time, node + 150.0 * time)))
    code, figures, err = figures_of(folder, capsys)
    assert code == 1 and np.isnan(figures["settle_us"]) and "not settled" in err


# BENCH COPY

def device_lines(text, name):
    """Device lines of subcircuit name, comments dropped, lower case."""
    body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subcircuit {name}"
    lines = [line.split("$")[0].split() for line in body.group(1).splitlines()]
    return [" ".join(words).lower() for words in lines if words and not words[0].startswith("*")]


def test_bench_copy_matches_the_cell_but_for_the_opened_gate():
    cell = device_lines((ROOT / "circuits/bunlo_sink.sp").read_text(), "bunlo_sink")
    copy = device_lines((ROOT / "benches/sinkloop.sp").read_text(), "sink_open")
    differing = [(a, b) for a, b in zip(cell, copy) if a != b]
    assert len(cell) == len(copy)
    assert len(differing) == 1
    assert differing[0][0].startswith("xpf amp rs tail") and differing[0][1].startswith("xpf amp fb tail")
