import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent


# NGSPICE OUTPUT FORMAT

def write_wave(path, scale_name, scale, vectors):
    """Write columns as wrdata does under wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def point_line(bench, k, **keys):
    return " ".join([f"POINT {bench} {k}"] + [f"{name}={value:g}" for name, value in keys.items()])


def write_op(path, nodes):
    """Write an operating-point listing as 'print all > FILE' does after 'op'."""
    Path(path).write_text("".join(f"{name} = {value:.10e}\n" for name, value in nodes.items()))


GOOD_OP = {"vin": 1.2, "vout": 0.9, "xdut.g": 0.8, "vsupply#branch": -1e-6}


def write_log(folder, lines):
    """Write the log and, for each POINT line whose point has none yet, a good operating-point listing."""
    Path(folder, "run.log").write_text("\n".join(["Note: Simulation executed from .control section"] + lines) + "\n")
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0] == "POINT":
            listing = Path(folder, f"{words[1]}_{words[2]}.op")
            if not listing.exists():
                write_op(listing, GOOD_OP)


# FIGURES

def figures_of(bench, folder, capsys):
    """Exit code, printed figures and standard error of the measurement command on a folder."""
    from bunlo import post

    code = post.main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# WAVEFORMS

def settling(level, tstop, start=0.0, tau=2e-6, samples=400):
    """VOUT rising from start to level with time constant tau, on an uneven time grid."""
    time = np.concatenate(([0.0], np.geomspace(1e-9, tstop, samples)))
    return time, level + (start - level) * np.exp(-time / tau)


def pulse_wave(level, peak, tstep, tstop, rise=1e-6, fall=4e-6, samples=800):
    """VOUT at level, moving linearly to peak in rise after tstep and back to level in fall."""
    corners = [0.0, tstep, tstep + rise, tstep + rise + fall, tstop]
    time = np.union1d(np.linspace(0.0, tstop, samples), corners)
    return time, np.interp(time, corners, [level, level, peak, level, level])


# NGSPICE RUNS

def run_deck(name, folder, replace=None):
    """Run a deck of this folder in folder with ngspice, one thread, its output in run.log."""
    text = (CASES / name).read_text()
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run([shutil.which("ngspice") or "ngspice", "-b", name], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=120)
    return folder
