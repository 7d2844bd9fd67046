import csv
import json
import shutil
from pathlib import Path

import numpy as np

from cases.synthetic import point_line, pulse_wave, settling, write_log, write_wave

PROJECT = Path(__file__).resolve().parents[2]

CORNERS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
params = { vtest = 1.8 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.0
temp = 0
params = { vtest = 1.6 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.5
temp = 70
params = { vtest = 1.95 }
"""

LIMITS = CORNERS + """
[[spec]]
name = "vout_min"
figure = "reg.vout_min_v"
min = 0.855
unit = "V"
about = "lowest VOUT over VIN 1.0 to 1.5 V and loads of 1 to 200 uA (transistors)"

[[spec]]
name = "undershoot"
figure = "step.undershoot_mv"
max = 200
unit = "mV"
about = "undershoot for a 10 to 100 uA load step with a 1 us edge (transistors)"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { iload = [1e-6, 2e-4] }
about = "loop phase margin at 1 uA and 200 uA (transistors)"

[[spec]]
name = "startup"
figure = "startup.vout_v"
min = 0.855
max = 0.945
unit = "V"
about = "VOUT 400 us after VIN ramps from 0 V in 100 us, 1 uA load: the self-biased core starts (transistors)"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 30
unit = "dB"
stretch = true
about = "PSRR at 1 kHz and 100 uA (transistors)"

[[spec]]
name = "selftest_pass"
figure = "selftest.pass"
min = 1
about = "the whole circuit in test mode reports PASS (transistors with logic)"

[[spec]]
name = "model_undershoot"
figure = "model.undershoot_error_pct"
max = 20
unit = "%"
about = "Verilog-A model against transistors on undershoot"

[[spec]]
name = "rtl_failures"
figure = "rtl.failures"
max = 0
corners = ["typ"]
reason = "runs once"
about = "failed checks of the self-checking controller bench"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["typ"]
reason = "runs once"
about = "worst setup slack at the slow and fast corners with a 5% derate"
"""

CONFIG = """include = "signoff/bunlo.limits.toml"

[[cell]]
name = "bunlo_core"
layout = "build/layout/bunlo_core.gds"
parasitics = "c"

[[spec]]
name = "overshoot_mc"
figure = "step.overshoot_mv"
max = 200
unit = "mV"
samples = 2
corners = ["fast"]
reason = "the fast corner's case"
about = "overshoot after the step bench's releases, every one of 2 mismatch samples (transistors)"

[[spec]]
name = "wake_vout"
figure = "step.wake_vout_v"
min = 0.855
max = 0.945
unit = "V"
at = { vdd = [1.0, 1.5] }
about = "VOUT's mean over the last 20 us of the 1 to 200 uA wake-up (transistors)"

[[spec]]
name = "startslow"
figure = "startslow.vout_v"
min = 0.855
max = 0.945
unit = "V"
about = "VOUT after VIN ramps from 0 V in 100 ms (transistors)"

[[spec]]
name = "well_junction"
figure = "well.junction_ua"
max = 0.3
unit = "uA"
at = { temp = [0, 70], vdd = 1.0 }
about = "pass-array junction current at VIN 1.0 V over loads of 1 uA to 2 mA (transistors)"
"""

CORE_LIMITS = CORNERS + """
[[spec]]
name = "ignd"
figure = "ignd.ignd_ua"
max = 5
unit = "uA"
at = { temp = 70, vdd = 1.0 }
about = "ground current including well junction current, 70 C, VIN 1.0 V, 200 uA (transistors, extracted core)"
"""

CORE_CONFIG = """include = "signoff/bunlo_core.limits.toml"
"""

# row: [(where, value)], each a line of values.csv in this order
VALUES = {
    "vout_min": [("typ", 0.9014), ("slow", 0.88), ("fast", 0.9094)],
    "undershoot": [("typ", 117.9), ("slow", 109.3), ("fast", 131.9)],
    "pm": [("typ iload=1e-06", 52.7), ("typ iload=0.0002", 94.0), ("slow iload=1e-06", 48.0),
           ("slow iload=0.0002", 55.6), ("fast iload=1e-06", 68.3), ("fast iload=0.0002", 91.3)],
    "startup": [("typ", 0.9082), ("slow", 0.9060), ("fast", 0.9300)],
    "psrr": [("typ", 47.8), ("slow", 25.1), ("fast", 45.7)],
    "selftest_pass": [("typ", 1.0), ("slow", 1.0), ("fast", 1.0)],
    "model_undershoot": [("typ", 4.5), ("slow", 7.25), ("fast", 6.0)],
    "rtl_failures": [("typ", 0.0)],
    "flow_setup": [("typ", 2.5)],
    "overshoot_mc": [("fast sample 1", 163.3), ("fast sample 2", 179.8)],
    "startslow": [("typ", 0.9083), ("slow", 0.9067), ("fast", 0.9164)],
    "wake_vout": [(f"{corner} vdd={vin}", value) for corner, values in
                  (("typ", (0.8974, 0.9025)), ("slow", (0.8968, 0.9008)), ("fast", (0.8973, 0.9107)))
                  for vin, value in zip(("1.0", "1.5"), values)],
    "well_junction": [(f"{corner} temp={temp} vdd=1.0", value) for corner, values in
                      (("typ", (0.0086, 0.178)), ("slow", (0.0045, 0.200)), ("fast", (0.014, 0.144)))
                      for temp, value in zip((0, 70), values)],
}

UNITS = {"vout_min": "V", "undershoot": "mV", "pm": "deg", "startup": "V", "psrr": "dB", "selftest_pass": "",
         "model_undershoot": "%", "rtl_failures": "", "flow_setup": "", "overshoot_mc": "mV", "startslow": "V", "wake_vout": "V",
         "well_junction": "uA"}

CELLS_WITH_CORE = """* The cells of bench {bench}
* bunlo_core, extracted by Magic
.subckt bunlo_core VIN VOUT VSS G DRV ISNS IBN
.ends bunlo_core
* bunlo_ota
.subckt bunlo_ota VIN VSS REF FB DRV G VOUT ISNS IBN
.ends bunlo_ota
"""

CELLS_SCHEMATIC = """* The cells of bench {bench}
* bunlo_core
.subckt bunlo_core VIN VOUT VSS G DRV ISNS IBN
.ends bunlo_core
* bunlo_ota
.subckt bunlo_ota VIN VSS REF FB DRV G VOUT ISNS IBN
.ends bunlo_ota
"""

CORE_NETLIST = """* bunlo_core, extracted by Magic
.subckt bunlo_core VIN VOUT VSS G DRV ISNS IBN
X3 VOUT G VIN nw sky130_fd_pr__pfet_01v8 w=12 l=0.18
Cw0 G VIN 16e-15
Cw1 G VOUT 4e-15
Cw2 nw VIN 300e-15
Cw3 VOUT VSS 20e-15
.ends
"""

REG_LOADS = (1e-6, 10e-6, 50e-6, 100e-6, 200e-6)
REG_VINS = (1.0, 1.1, 1.25, 1.5)
WELL_LOADS = (1e-6, 10e-6, 100e-6, 200e-6, 300e-6, 400e-6, 600e-6, 800e-6, 1e-3, 1.5e-3, 2e-3)


def reg_level(vin, iload):
    """VOUT of a reg point: 0.91 V less 20 mV per mA of load, plus 4 mV per volt of VIN."""
    return 0.91 - 20.0 * iload + 0.004 * (vin - 1.0)


def loop_gain(freq):
    return 1000.0 / ((1 + 1j * freq / 100.0) * (1 + 1j * freq / 2e5))


# BENCH FOLDERS

def bench_folder(run, bench, name, cells=CELLS_WITH_CORE):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    (folder / "run.sp").write_text(f"Bunlo {bench} bench\n.end\n")
    return folder


def write_reg(folder):
    lines = []
    k = 0
    for vin in REG_VINS:
        for iload in REG_LOADS:
            time, vout = settling(reg_level(vin, iload), 3e-4)
            write_wave(folder / f"reg_{k}.dat", "time", time, {"v(vout)": vout})
            lines.append(point_line("reg", k, vin=vin, iload=iload, tstop=3e-4, tsettle=2.5e-4))
            k += 1
    write_log(folder, lines)


def write_step(folder):
    lines = []
    for k in range(4):
        time, vout = pulse_wave(0.905, 0.79 if k in (0, 3) else 1.0, 100e-6, 300e-6)
        write_wave(folder / f"step_{k}.dat", "time", time, {"v(vout)": vout})
        lines.append(point_line("step", k, tstep=100e-6, tstop=300e-6, tsettle=280e-6, vlow=0.855, vhigh=0.945))
    write_log(folder, lines)


def write_loop(folder, scale=1.0):
    freq = np.geomspace(10.0, 1e8, 141)
    gain = scale * loop_gain(freq)
    # with no current in the first run and no voltage in the second, v1 = T / (1 + T)
    voltage_side = gain / (1 + gain)
    write_wave(folder / "loop_0_v.dat", "frequency", freq,
               {"v(x)": voltage_side, "i(vprobe)": np.zeros_like(voltage_side)})
    write_wave(folder / "loop_0_i.dat", "frequency", freq,
               {"v(x)": 0.5 * voltage_side, "i(vprobe)": np.zeros_like(voltage_side)})
    write_log(folder, [point_line("loop", 0)])


def write_ramp(folder, bench, tramp, tstop):
    time = np.linspace(0.0, tstop, 501)
    vin = np.minimum(time / tramp, 1.0) * 1.2
    vout = np.minimum(vin, 0.905)
    write_wave(folder / f"{bench}_0.dat", "time", time, {"v(vout)": vout, "v(vin)": vin})
    write_log(folder, [point_line(bench, 0, iload=1e-6, tstop=tstop, tread=0.8 * tstop)])


def write_well(folder, temp):
    time = np.linspace(0.0, 2e-4, 201)
    flat = np.ones_like(time)
    lines = []
    for k, iload in enumerate(WELL_LOADS):
        bias = max(0.0, min(0.4, (iload - 100e-6) * 500.0))
        junction = (2e-10 if temp == 70 else 1e-11) * bias / 0.4
        write_wave(folder / f"well_{k}.dat", "time", time,
                   {"v(vout)": 0.9 * flat, "v(vin)": 1.0 * flat, "v(xdut.xcore.nw)": (1.0 - bias) * flat,
                    "v(xdut.xcore.na)": 0.5 * flat, "i(ejnw)": junction * flat})
        lines.append(point_line("well", k, iload=iload, tstop=2e-4, tsettle=1.5e-4))
    write_log(folder, lines)


def write_selftest(folder, vtest):
    time = np.linspace(0.0, 1e-3, 2001)
    code = np.clip(((time - 150e-6) // 50e-6 + 1).astype(int), 0, 15)
    vectors = {"v(vout)": 0.9 - 0.01 * (code > 0)}
    for k in range(4):
        vectors[f"v(c{k})"] = vtest * ((code >> k) & 1)
    done = vtest * (time > 920e-6)
    vectors.update({"v(okh)": vtest + 0 * time, "v(okl)": vtest + 0 * time, "v(pass_pin)": done,
                    "v(done_pin)": done})
    write_wave(folder / "selftest_0.dat", "time", time, vectors)
    write_log(folder, [point_line("selftest", 0)])


def write_model(folder, error):
    time_us = np.linspace(90.0, 200.0, 111)
    transistor = np.interp(time_us, [90, 100, 101, 110, 200], [0.905, 0.905, 0.79, 0.903, 0.903])
    model = np.interp(time_us, [90, 100, 101, 110, 200], [0.905, 0.905, 0.80, 0.903, 0.903])
    (folder / "model_step.dat").write_text(
        "time_us vout_model_v vout_transistor_v\n"
        + "".join(f"{t:.6g} {m:.6e} {v:.6e}\n" for t, m, v in zip(time_us, model, transistor)))
    freq = np.geomspace(10.0, 1e8, 71)
    gain = loop_gain(freq)
    columns = [20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))]
    (folder / "model_loop.dat").write_text(
        "# freq_hz gain_db_1ua phase_deg_1ua gain_db_200ua phase_deg_200ua\n"
        + "".join(f"{f:.6e} {g:.6e} {p:.6e} {g:.6e} {p:.6e}\n" for f, g, p in zip(freq, *columns)))
    (folder / "command.log").write_text(f"param_gm_ota = 1.2e-06\n# fit residual, gm_ota: 0.01\n"
                                    f"undershoot_model_mv = 105\nundershoot_error_pct = {error}\n")


# REPORTS

def write_values(path, values, units, netlist):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, entries in values.items():
            for where, value in entries:
                writer.writerow([row, where, value, units[row], netlist])


def write_report(path, name, items, notes=(), extra=None):
    report = {"version": "1.6c", "name": name, "verdict": "OPEN", "checks": {
        "spec": {"status": "open", "items": items, "notes": list(notes)}}, "inputs": {}}
    report["checks"].update(extra or {})
    path.write_text(json.dumps(report, indent=1))


def spec_items(statuses):
    return [{"name": name, "status": status, "text": f"{name} {status}"} for name, status in statuses.items()]


# WHOLE PROJECT

def write_project(root, layout=True):
    """A project root holding the configurations and both sign-off run folders of a finished run."""
    root = Path(root)
    for name in ("circuits/bunlo_ldo.sp", "rtl/selftest.sv"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT / name, root / name)
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc/bunlo_core.png").write_bytes(b"\x89PNG\r\n\x1a\n")

    signoff = root / "signoff"
    signoff.mkdir()
    (signoff / "bunlo.limits.toml").write_text(LIMITS)
    (signoff / "bunlo.toml").write_text(CONFIG if layout else CONFIG.split("[[cell]]")[0]
                                        + CONFIG.split('parasitics = "c"\n')[1])
    (signoff / "bunlo_core.limits.toml").write_text(CORE_LIMITS)
    (signoff / "bunlo_core.toml").write_text(CORE_CONFIG)
    (signoff / "pending").write_text("sample-item   a planted open item whose reason is its own line\n")

    # the main run
    run = root / "build/signoff/bunlo"
    run.mkdir(parents=True)
    write_values(run / "spec/values.csv", VALUES, UNITS, "schematic")
    statuses = {name: "pass" for name in VALUES if name != "psrr"}
    write_report(run / "report.json", "bunlo", spec_items(statuses),
                 notes=["bunlo_ota: simulated from the SPICE netlist, with no layout extracted",
                        "stretch row psrr, missed on the schematic: 25.1 dB (at least 30) at slow"])
    cells = CELLS_WITH_CORE if layout else CELLS_SCHEMATIC
    for corner, vtest in (("typ", 1.8), ("slow", 1.6), ("fast", 1.95)):
        write_reg(bench_folder(run, "reg", corner, cells))
        write_step(bench_folder(run, "step", corner, cells))
        for sample in (1, 2):
            bench_folder(run, "step", f"{corner}_sample_{sample}", cells)
        for iload in ("1e-06", "0.0002"):
            write_loop(bench_folder(run, "loop", f"{corner}_iload_{iload}", cells))
        write_ramp(bench_folder(run, "startup", corner, cells), "startup", 100e-6, 500e-6)
        write_ramp(bench_folder(run, "startslow", corner, cells), "startslow", 100e-3, 110e-3)
        bench_folder(run, "psrr", corner, cells)
        for temp in (0, 70):
            write_well(bench_folder(run, "well", f"{corner}_temp_{temp}_vdd_1.0", cells), temp)
        selftest = bench_folder(run, "selftest", corner, cells)
        (selftest / "run.sp").write_text("Bunlo selftest\n.model controller d_cosim\n.end\n")
        write_selftest(selftest, vtest)
        model = run / "spec/model" / corner
        model.mkdir(parents=True)
        write_model(model, dict(VALUES["model_undershoot"])[corner])
    for bench, printed in (("rtl", "failures = 0\ntests = 19\n"),
                           ("flow", "setup_slack_ns = 2.5\narea_um2 = 1520.4\ncells = 131\n")):
        folder = run / "spec" / bench / "typ"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(printed)

    # the drawn core's run
    core = root / "build/signoff/bunlo_core"
    core.mkdir(parents=True)
    write_values(core / "spec/values.csv", {"ignd": [("typ temp=70 vdd=1.0", 3.01), ("slow temp=70 vdd=1.0", 2.79),
                                                      ("fast temp=70 vdd=1.0", 3.30)]}, {"ignd": "uA"}, "layout")
    checks = {
        "drc": {"status": "pass", "items": [{"name": "bunlo_core", "status": "pass", "text": "no violation"}]},
        "lvs": {"status": "pass", "items": [{"name": "bunlo_core", "status": "pass",
                                             "text": "69 devices and 7 ports match"}]},
        "pex": {"status": "pass", "items": [{"name": "bunlo_core", "status": "pass", "text": "340 fF of wiring"}]},
    }
    write_report(core / "report.json", "bunlo_core", spec_items({"ignd": "pass"}), extra=checks)
    report = json.loads((core / "report.json").read_text())
    report["figures"] = {"bunlo_core.area_um2": 12735.7}
    (core / "report.json").write_text(json.dumps(report))
    for corner in ("typ", "slow", "fast"):
        bench_folder(core, "ignd", f"{corner}_temp_70_vdd_1.0")
    (core / "netlists").mkdir()
    (core / "netlists/bunlo_core.spice").write_text(CORE_NETLIST)
    return root
