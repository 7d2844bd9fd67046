import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bunlo import measure, post
from bunlo.wavefile import FAILURE_PATTERNS, LogError, WaveError, read, read_op

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "bunlo_ldo.va"

REF = 0.3  # V, the reference that the fixture supplies through 10 kOhm
VOUT = 0.9  # V, regulated level, where the block runs hold VOUT
PASS_UNITS = 14
ISNS_CURRENTS = (0.0, 0.5e-6, 1.0e-6)  # A fed into the OTA's ISNS pin, three tail currents
FLOOR = 0.05  # V, G at its floor in the well run
DRIVER_GATES = (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 0.9)  # V, and VIN
DRV_TOP = 0.9  # V, top of the OTA's DRV sweeps, past the tail node at every corner
DRV_HIGH = 0.6  # V, DRV with the booster's sink on

STEP_FROM = 10e-6
STEP_TO = 100e-6
TSTEP = 100e-6
TSTOP = 300e-6
TSETTLE = 280e-6
LOOP_LOADS = (1e-6, 200e-6)
INNER_NODES = {"g": "g", "drv": "drv", "sb": "xota.sb", "nw": "xcore.nw"}  # model node, transistor node

SETTLE_LIMIT = 0.1e-3 / 1e-6  # V/s before the edge
RAIL_MARGIN = 0.1  # V


class ModelError(RuntimeError):
    pass


# SHAPE FUNCTIONS
# The same closed forms as model/bunlo_ldo.va, so a fitted parameter means the same in both.

def softplus(x):
    return np.logaddexp(0.0, x)


def ekv(u):
    return softplus(0.5 * u) ** 2


def wexp(x):
    """Lambert W of e^x in Winitzki's closed form."""
    s = softplus(x)
    return s * (1.0 - np.log1p(s) / (2.0 + s))


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def forward(vsd):
    """VSD where positive and near zero where negative, so channel-length modulation never reverses."""
    return 0.5 * (vsd + np.sqrt(vsd * vsd + 1e-4))


def pmos(vsg, vsd, current, vth, n, vt, lam=0.0):
    u = (vsg - vth) / (n * vt)
    return current * (ekv(u) - ekv(u - vsd / vt)) * (1.0 + lam * forward(vsd))


def degenerated(drive, a, v, n, vt):
    return a * wexp((drive - v) / (n * vt))


def limited(current, node, resistance):
    """A current that fades once its drain node falls below current times resistance."""
    return current * np.tanh(node / (resistance * current + 1e-18))


def driver_current(drv, g, p, vt):
    core = degenerated(drv, p["driver_a"], p["driver_v"], p["driver_n"], vt)
    capped = core / (1.0 + (core / p["driver_cap"]) ** p["driver_sharp"]) ** (1.0 / p["driver_sharp"])
    return limited(capped, g, p["driver_r"])


def booster_current(sb, g, p, vt):
    m = p["boost_m"] * vt
    return p["boost_is"] * (ekv((p["boost_vp"] - sb) / m) - ekv((p["boost_vp"] - g) / m))


def amplifier_current(difference, drv, tail, p):
    """Current into DRV; difference is REF - FB."""
    t = np.tanh((difference - p["ota_offset"]) / p["ota_width"])
    top = p["ota_top"] - drv
    source = 0.5 * (1 + t) * np.tanh(top / p["ota_top_width"]) * (1 + forward(top) / p["ota_early"])
    sink = 0.5 * (1 - t) * np.tanh(drv / p["ota_bottom_width"]) * (1 + forward(drv) / p["ota_early"])
    return tail * (source - sink)


def well_down(drv, nw_gate, p, vt):
    copy = degenerated(drv, p["copy_a"], p["copy_v"], p["copy_n"], vt)
    excess = p["well_knee"] * softplus((copy - p["well_threshold"]) / p["well_knee"])
    gate = p["gate_is"] * ekv((nw_gate - p["gate_vth"]) / (p["gate_n"] * vt))
    drive = p["well_gain"] * excess
    return drive * gate / np.sqrt(drive ** 2 + gate ** 2 + 1e-36)


def well_restore(drop, p, vt):
    """Pull-up and clamp current into NW at VIN - NW = drop."""
    up = p["well_up"] * np.tanh(drop / p["well_up_width"])
    exponent = np.minimum((drop - p["clamp_v"]) / (p["clamp_n"] * vt), 80.0)
    return up + p["clamp_i"] * np.exp(exponent)


# FITS

def fit(residual, start, lower, upper, what):
    """Least squares from start within bounds; fails on a poor or unfinished fit."""
    lower, upper = np.array(lower, dtype=float), np.array(upper, dtype=float)
    start = np.clip(np.array(start, dtype=float), lower, upper)

    # each parameter is fitted relative to its start, so that farads and volts weigh alike
    scale = np.where(start != 0, np.abs(start), 1.0)
    result = least_squares(lambda y: residual(y * scale), start / scale, bounds=(lower / scale, upper / scale),
                           max_nfev=4000)
    if not result.success:
        raise ModelError(f"{what}: fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return result.x * scale, rms


def check_fit(what, rms, limit):
    if not np.isfinite(rms) or rms > limit:
        raise ModelError(f"{what}: fit residual {rms:.3g} above {limit:g}")


def log_residual(model, data, floor):
    return np.log((np.abs(model) + floor) / (np.abs(data) + floor))


def fit_pmos(vsg, vsd, current, vt, what, body=None, floor=1e-12):
    """Specific current, threshold, slope factor, and with body, lambda and the body coefficient."""
    current = np.asarray(current, dtype=float)
    if current.size < 5 or not np.all(np.isfinite(current)):
        raise ModelError(f"{what}: {current.size} points, or points that are not finite")
    names = ["is", "vth", "n"]
    start, lower, upper = [1e-6, 0.45, 1.4], [1e-12, -0.2, 1.0], [1e-1, 1.2, 3.0]
    if body is not None:
        names += ["lambda", "body"]
        start += [0.1, 0.2]
        lower += [0.0, -0.5]
        upper += [2.0, 1.5]

    def residual(x):
        vth = x[1] - (x[4] * body if body is not None else 0.0)
        lam = x[3] if body is not None else 0.0
        return log_residual(pmos(vsg, vsd, x[0], vth, x[2], vt, lam), current, floor)

    x, rms = fit(residual, start, lower, upper, what)
    check_fit(what, rms, 0.15)
    return dict(zip(names, x)), rms


def fit_degenerated(drive, current, vt, what, floor=1e-11):
    """a, v and n of a source-degenerated NMOS from its current over its gate voltage."""
    current = np.asarray(current, dtype=float)
    if current.size < 5 or np.max(current) <= 10 * floor:
        raise ModelError(f"{what}: no current to fit (largest {np.max(current):.3g} A)")

    def residual(x):
        return log_residual(degenerated(drive, x[0], x[1], x[2], vt), current, floor)

    x, rms = fit(residual, [np.max(current) / 5, 0.4, 1.4], [1e-12, -0.5, 1.0], [1e-3, 1.5, 3.0], what)
    check_fit(what, rms, 0.2)
    return {"a": x[0], "v": x[1], "n": x[2]}, rms


def fit_driver(drv, g, current, vt):
    """Gate driver over DRV and G: the degenerated core, its cap and the limit near the G floor."""
    keep = current > 2e-11
    drv, g, current = drv[keep], g[keep], current[keep]
    if drv.size < 20:
        raise ModelError(f"driver: {drv.size} points with current")
    names = ["driver_a", "driver_v", "driver_n", "driver_cap", "driver_sharp", "driver_r"]

    def residual(x):
        p = dict(zip(names, x))
        return log_residual(driver_current(drv, g, p, vt), current, 1e-10)

    start = [np.max(current) / 3, 0.4, 1.4, np.max(current), 4.0, 2e5]
    x, rms = fit(residual, start, [1e-12, -0.5, 1.0, 1e-9, 1.0, 1e3], [1e-3, 1.5, 3.0, 1e-4, 20.0, 1e8], "driver")
    check_fit("driver", rms, 0.25)
    return dict(zip(names, x)), rms


def fit_booster(sb, g, current, vt):
    keep = current > 1e-12
    if np.count_nonzero(keep) < 10:
        raise ModelError("booster: no current to fit")
    names = ["boost_is", "boost_vp", "boost_m"]

    def residual(x):
        p = dict(zip(names, x))
        return log_residual(booster_current(sb[keep], g[keep], p, vt), current[keep], 1e-11)

    x, rms = fit(residual, [1e-7, 0.1, 1.2], [1e-12, -1.0, 0.5], [1e-2, 1.5, 3.0], "booster")
    check_fit("booster", rms, 0.25)
    return dict(zip(names, x)), rms


def fit_limit(node, current, full, what):
    """Resistance in current * tanh(node / (resistance * current)) from a sweep of the drain node."""
    keep = (full > 1e-10) & (node > 0)
    if np.count_nonzero(keep) < 5:
        raise ModelError(f"{what}: no current to fit")

    def residual(x):
        return log_residual(limited(full[keep], node[keep], x[0]), current[keep], 1e-10)

    x, rms = fit(residual, [1e5], [1e2], [1e9], what)
    check_fit(what, rms, 0.3)
    return float(x[0]), rms


def fit_amplifier(sweeps, tails_start):
    """Error amplifier from its current into a held DRV, at each tail current.

    sweeps: one list a tail current of (difference, drv, current) arrays. The output conductance
    is left out here, since the currents near balance that show it are lost in the large ones.
    """
    shared = ["ota_width", "ota_offset", "ota_top", "ota_top_width", "ota_bottom_width"]
    count = len(sweeps)

    def residual(x):
        p = dict(zip(shared, x[:len(shared)]), ota_early=1e9)
        out = []
        for k, sweep in enumerate(sweeps):
            tail = x[len(shared) + k]
            scale = max(np.max(np.abs(sweep[0][2])), 1e-12)
            for difference, drv, current in sweep:
                out.append((amplifier_current(difference, drv, tail, p) - current) / scale)
        return np.concatenate(out)

    start = [0.05, 0.0, 0.7, 0.05, 0.05] + list(tails_start)
    lower = [1e-3, -0.05, 0.2, 1e-3, 1e-3] + [1e-9] * count
    upper = [0.5, 0.05, 1.6, 0.5, 0.5] + [1e-4] * count
    x, rms = fit(residual, start, lower, upper, "error amplifier")
    check_fit("error amplifier", rms, 0.08)
    return dict(zip(shared, x[:len(shared)])), list(x[len(shared):]), rms


def fit_tanh_step(x, y, what):
    """level, centre and width of y = level / 2 * (1 + tanh((x - centre) / width))."""
    if np.max(y) <= 0:
        raise ModelError(f"{what}: no step in the data")

    def residual(q):
        return (q[0] / 2 * (1 + np.tanh((x - q[1]) / q[2])) - y) / np.max(np.abs(y))

    q, rms = fit(residual, [np.max(y), float(x[np.argmax(y > np.max(y) / 2)]), 0.005],
                 [0.0, x.min(), 2e-4], [10 * np.max(y), x.max(), 0.2], what)
    check_fit(what, rms, 0.08)
    return {"level": q[0], "centre": q[1], "width": q[2]}, rms


def fit_well(drv, nw_gate, down, vt, start):
    """Well generator: driver copy, threshold, knee, gain and the G-gated PMOS."""
    names = ["copy_a", "copy_v", "copy_n", "well_threshold", "well_knee", "well_gain",
             "gate_is", "gate_vth", "gate_n"]

    def residual(x):
        p = dict(zip(names, x))
        return (well_down(drv, nw_gate, p, vt) - down) / (np.abs(down) + 2e-9)

    lower = [1e-12, -0.5, 1.0, 1e-11, 1e-11, 0.2, 1e-12, -0.5, 1.0]
    upper = [1e-3, 1.5, 3.0, 1e-5, 1e-6, 20.0, 1e-2, 1.5, 3.0]
    x, rms = fit(residual, [start[name] for name in names], lower, upper, "well generator")
    check_fit("well generator", rms, 0.5)
    return dict(zip(names, x)), rms


def fit_restore(drop, current, clamp_v, vt):
    names = ["well_up", "well_up_width", "clamp_i", "clamp_n"]

    def residual(x):
        p = dict(zip(names, x), clamp_v=clamp_v)
        return log_residual(well_restore(drop, p, vt), current, 1e-10)

    x, rms = fit(residual, [2e-8, 0.05, 1e-9, 1.5], [1e-11, 1e-3, 1e-15, 0.5], [1e-5, 1.0, 1e-4, 5.0],
                 "well pull-up and clamp")
    check_fit("well pull-up and clamp", rms, 0.3)
    return dict(zip(names, x)), rms


def fit_divider(freq, ratio, r_top, r_bottom):
    """c_ff across the top leg and c_fb at FB from the divider's transfer."""
    omega = 2 * np.pi * freq

    def residual(x):
        h = (1 / r_top + 1j * omega * x[0]) / (1 / r_top + 1 / r_bottom + 1j * omega * (x[0] + x[1]))
        error = (h - ratio) / np.abs(ratio)
        return np.concatenate([error.real, error.imag])

    x, rms = fit(residual, [0.5e-12, 0.2e-12], [0.0, 0.0], [1e-9, 1e-9], "divider")
    check_fit("divider", rms, 0.05)
    return x[0], x[1], rms


def capacitance(freq, admittance, at, what):
    """Capacitance from the imaginary part of an admittance near a frequency."""
    k = int(np.argmin(np.abs(np.log(freq / at))))
    value = float(np.imag(admittance[k]) / (2 * np.pi * freq[k]))
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{what}: capacitance at {freq[k]:.3g} Hz reads {value:.3g} F")
    return value


def series_rc(freq, admittance, low, high):
    """Cc and Rz of a series RC from its admittance between two frequencies."""
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 3:
        raise ModelError("Cc: too few frequencies in the band")
    impedance = 1 / admittance[band]
    omega = 2 * np.pi * freq[band]
    c = -1 / (omega * impedance.imag)
    r = impedance.real
    if np.any(c <= 0) or np.ptp(c) > 0.1 * np.mean(c):
        raise ModelError(f"Cc: {np.min(c):.3g} to {np.max(c):.3g} F over the band, not one capacitor")
    return float(np.mean(c)), float(np.median(r))


# DECKS

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def vt(self):
        return thermal_voltage(self.temp)


CONTROL = """set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def deck(corner, title, body, control, osdi=None):
    load = f"pre_osdi {osdi}\n" if osdi else ""
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n"
            f".control\n{load}{CONTROL}{control}\necho MODEL-DECK-DONE\n.endc\n.end\n")


def ota_body(corner, extra):
    return f"""xota vin 0 ref fb drv g vout isns ibn bunlo_ota
Vin vin 0 {corner.vdd}
Vref ref 0 {REF}
Vout vout 0 {VOUT}
Iisns vin isns 0
{extra}"""


def ota_free_deck(corner):
    # DRV is left to the OTA; a slow servo on FB holds it near 0.35 V so the AC run sees it open
    body = ota_body(corner, f"""Vg g 0 0.5
Vfb fb fbs dc 0 ac 1
Edrv drvcopy 0 drv 0 1
Rservo drvcopy drvlow 1e9
Cservo drvlow 0 1
Bservo fbs 0 v = {REF} + (v(drvlow) - 0.35)""")
    control = """op
print all > ota_free.op
ac dec 10 1k 100meg
wrdata ota_open.dat v(drv) i(vfb)"""
    return deck(corner, "Bunlo model fit: OTA with DRV open", body, control)


def ota_drive_deck(corner):
    # VBB held at 0 turns the booster off, and SB held high keeps its sink saturated
    body = ota_body(corner, f"""Vg g 0 0.5
Vfb fb 0 {REF}
Vdrv drv 0 0.35
Vbb xota.vbb 0 0
Vsb xota.sb 0 0.6""")
    lines = []
    for k, current in enumerate(ISNS_CURRENTS):
        lines += [f"alter iisns dc = {current:g}",
                  "alter vdrv dc = 0.35",
                  f"dc vfb {REF - 0.15:g} {REF + 0.15:g} 0.005",
                  f"wrdata ota_fb_{k}.dat i(vdrv)"]
        for name, level in (("source", REF - 0.15), ("balance", REF), ("sink", REF + 0.15)):
            lines += [f"alter vfb dc = {level:g}",
                      f"dc vdrv 0 {DRV_TOP:g} 0.025",
                      f"wrdata ota_{name}_{k}.dat i(vdrv)"]
    # DRV falls in each sweep, so the release hold is cleared at its start and stays clear
    lines += ["alter iisns dc = 0", f"alter vfb dc = {REF:g}"]
    for k, g in enumerate(driver_gates(corner)):
        lines += [f"alter vg dc = {g:g}",
                  f"dc vdrv {corner.vdd:g} 0 -0.04",
                  f"wrdata ota_driver_{k}.dat i(vg) i(vsb) v(xota.hold)"]
    return deck(corner, "Bunlo model fit: OTA and gate driver", body, "\n".join(lines))


def driver_gates(corner):
    return DRIVER_GATES + (corner.vdd,)


BOOSTER_GATES = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65)


def ota_side_deck(corner):
    body = ota_body(corner, f"""Vg g 0 0.5
Vfb fb 0 {REF - 0.05:g}
Vdrv drv 0 0
Vsb xota.sb 0 0.15""")
    control = f"""dc vsb 0 0.4 0.02 vg 0.05 0.65 0.1
wrdata ota_booster.dat i(vsb)
alter vdrv dc = {DRV_HIGH}
dc vsb 0 0.4 0.02 vg 0.05 0.65 0.1
wrdata ota_booster_sink.dat i(vsb)
alter vdrv dc = 0.3
dc vfb {REF - 0.03:g} {REF + 0.06:g} 0.0005
wrdata ota_release.dat i(vout) i(vg)
alter vfb dc = {REF + 0.1:g}
dc vg 0 {corner.vdd:g} 0.02
wrdata ota_release_on.dat i(vg)
alter vfb dc = {REF - 0.05:g}
dc vg 0 {corner.vdd:g} 0.02
wrdata ota_release_off.dat i(vg)
alter vout acmag = 1
ac dec 10 1k 10meg
wrdata ota_vout_ac.dat i(vg) i(vsb)
alter vout acmag = 0
alter vg acmag = 1
ac dec 10 1k 10meg
wrdata ota_g_ac.dat i(vg)"""
    return deck(corner, "Bunlo model fit: booster, release path and compensation", body, control)


def core_body(corner, levels):
    return f"""xcore vin vout 0 g drv isns ibn bunlo_core
Vin vin 0 {corner.vdd}
Vout vout 0 {VOUT}
Vg g 0 0.5
Vdrv drv 0 0
Visns isns 0 {levels['isns']:.6g}
Vibn ibn 0 {levels['ibn']:.6g}
Vnw xcore.nw 0 {corner.vdd}"""


NW_DROPS = (0.0, 0.1, 0.2, 0.3)
DROP_FIRST, DROP_LAST, DROP_STEP = 0.05, 0.6, 0.11  # V, VIN - VOUT


def core_pass_deck(corner, levels):
    lines = ["op", "print all > core.op"]
    low = max(corner.vdd - 1.0, 0.0)
    for k, drop in enumerate(NW_DROPS):
        lines += [f"alter vnw dc = {corner.vdd - drop:g}",
                  f"dc vg {low:g} {corner.vdd - 0.2:g} 0.02 vout {corner.vdd - DROP_LAST:g} "
                  f"{corner.vdd - DROP_FIRST:g} {DROP_STEP:g}",
                  f"wrdata core_pass_{k}.dat i(vout) i(vg) i(visns)"]
    lines += [f"alter vnw dc = {corner.vdd:g}",
              "alter vg acmag = 1",
              "ac dec 10 1k 1meg",
              "wrdata core_g_ac.dat i(vg)",
              "alter vg acmag = 0",
              "alter vnw acmag = 1",
              "ac dec 10 1k 1meg",
              "wrdata core_nw_ac.dat i(vnw)"]
    return deck(corner, "Bunlo model fit: pass array, replica and sense copy", core_body(corner, levels),
                "\n".join(lines))


def core_well_deck(corner, levels, gates):
    lines = []
    for k, g in enumerate(gates):
        lines += [f"alter vg dc = {g:.6g}",
                  f"dc vdrv 0 0.8 0.02 vnw {corner.vdd - 0.5:g} {corner.vdd:g} 0.05",
                  f"wrdata core_well_{k}.dat i(vnw)"]
    return deck(corner, "Bunlo model fit: well generator", core_body(corner, levels), "\n".join(lines))


def divider_deck(corner):
    body = f"""xdivider vout fb 0 bunlo_divider
Vout vout 0 dc {VOUT} ac 1
.nodeset v(xdivider.mid)={2 * VOUT / 3:.4g} v(fb)={VOUT / 3:.4g}"""
    control = """op
print all > divider.op
ac dec 10 100 100meg
wrdata divider_ac.dat v(fb)"""
    return deck(corner, "Bunlo model fit: divider", body, control)


FIXTURE = """Vref refsrc 0 0.3
Rref refsrc ref 10k
Xdecap vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1"""

TEST_DOMAIN_OFF = """Vtest vtestsrc 0 0
Rtest vtestsrc vtest 100
Rcode0 c0 0 1k
Rcode1 c1 0 1k
Rcode2 c2 0 1k
Rcode3 c3 0 1k
Rwh vwh 0 1k
Rwl vwl 0 1k
Cokh okh 0 2f
Cokl okl 0 2f"""

STEP_SOURCE = (f"Iload vout 0 pwl(0 {STEP_FROM:g} {TSTEP:g} {STEP_FROM:g} "
               f"{TSTEP + 1e-6:g} {STEP_TO:g})")


def transistor_step_deck(corner):
    body = f"""{FIXTURE.format(vdd=corner.vdd)}
{TEST_DOMAIN_OFF}
.include {ROOT / 'circuits' / 'bunlo_ldo.sp'}
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo
{STEP_SOURCE}
.nodeset v(vout)=0.9 v(xdut.xdivider.mid)=0.6 v(xdut.fb)=0.3"""
    control = f"""op
print all > transistor_step.op
save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.05u {TSTOP:g}
wrdata transistor_step.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)"""
    return deck(corner, "Bunlo model bench: transistor step", body, control)


def model_card(parameters):
    lines = [".model bunlo_fitted bunlo_ldo_open"]
    lines += [f"+ {name}={value:.8g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines)


def fitted_model(parameters):
    """The fitted model card and the four-port regulator, its FB ends joined."""
    return f"""{model_card(parameters)}
.subckt bunlo_ldo_model vin vss ref vout
nregulator vin vss ref vout fb fb g drv sb nw bunlo_fitted
.ends bunlo_ldo_model
"""


def start_levels(levels, prefix):
    """Nodesets that start the model's operating point from the transistors' inner levels."""
    return " ".join(f"v({prefix}{name})={value:.4g}" for name, value in levels.items())


def model_step_deck(corner, parameters, osdi, levels):
    (corner.folder / "bunlo_ldo_model.sp").write_text(fitted_model(parameters))
    body = f"""{FIXTURE.format(vdd=corner.vdd)}
.include bunlo_ldo_model.sp
xmodel vin 0 ref vout bunlo_ldo_model
{STEP_SOURCE}
.nodeset v(vout)=0.9 {start_levels(levels, "xmodel.")}"""
    control = f"""op
print all > model_step.op
save v(vout) v(vin) v(xmodel.g) v(xmodel.drv) v(xmodel.nw)
tran 0.05u {TSTOP:g}
wrdata model_tran.dat v(vout) v(vin) v(xmodel.g) v(xmodel.drv) v(xmodel.nw)"""
    return deck(corner, "Bunlo model bench: model step", body, control, osdi)


def model_loop_deck(corner, parameters, osdi, levels):
    body = f"""{FIXTURE.format(vdd=corner.vdd)}
{model_card(parameters)}
nregulator vin 0 ref vout fbd x g drv sb nw bunlo_fitted
Vprobe x fbd dc 0 ac 1
Iprobe 0 x dc 0 ac 0
Iload vout 0 {LOOP_LOADS[0]:g}
.nodeset v(vout)=0.9 v(fbd)=0.3 v(x)=0.3 {start_levels(levels, "")}"""
    lines = []
    for k, load in enumerate(LOOP_LOADS):
        lines += [f"alter iload dc = {load:g}",
                  "alter vprobe acmag = 1",
                  "alter iprobe acmag = 0",
                  "op",
                  f"print all > model_loop_{k}.op",
                  "ac dec 20 10 100meg",
                  f"wrdata model_loop_{k}_v.dat v(x) i(vprobe)",
                  "alter vprobe acmag = 0",
                  "alter iprobe acmag = 1",
                  "ac dec 20 10 100meg",
                  f"wrdata model_loop_{k}_i.dat v(x) i(vprobe)"]
    return deck(corner, "Bunlo model bench: model loop gain", body, "\n".join(lines), osdi)


# RUNS

def run_ngspice(folder, name, text):
    """Run one deck in folder; the log must show no error and the deck's last line."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    check_log(log, code)
    return log


def check_log(log, code):
    text = log.read_text(errors="replace") if log.is_file() else ""
    if code != 0:
        raise ModelError(f"{log.name}: ngspice exited with {code}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("circuit:"):
            continue
        if "error" in lowered or "fatal" in lowered or any(p in lowered for p in FAILURE_PATTERNS):
            raise ModelError(f"{log.name}: ngspice logged '{line.strip()}'")
    if "MODEL-DECK-DONE" not in text:
        raise ModelError(f"{log.name}: the deck stopped before its end")


def wave(folder, name, vectors):
    try:
        data = read(folder / name)
    except WaveError as error:
        raise ModelError(str(error)) from None
    for vector in vectors:
        data[vector]
    return data


def operating_point(folder, name, top):
    """The listing of an op, every node within the rails."""
    try:
        listing = read_op(folder / name)
    except WaveError as error:
        raise ModelError(str(error)) from None
    outside = measure.nodes_outside(listing, -RAIL_MARGIN, top + RAIL_MARGIN)
    if outside:
        key = max(outside, key=lambda node: abs(outside[node]))
        raise ModelError(f"{name}: {key} at {outside[key]:.4g} V, outside 0 to {top:g} V")
    return listing


def nested(data, vector, outer_count):
    """Split a two-level DC sweep into rows of the outer sweep."""
    scale = data.scale
    values = data[vector]
    if values.size % outer_count:
        raise ModelError(f"{data.path.name}: {values.size} points do not split into {outer_count} sweeps")
    inner = values.size // outer_count
    return scale[:inner], np.real(values).reshape(outer_count, inner)


def outer_levels(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 9)


# MEASUREMENT AND FIT OF EACH BLOCK

def amplifier_parameters(corner):
    folder = corner.folder
    free = operating_point(folder, "ota_free.op", corner.vdd)
    levels = {"isns": free["isns"], "ibn": free["ibn"], "drv": free["drv"]}
    # above the tail node the FB device's drain junction conducts, which no running point reaches
    reach = free["xota.tail"] + 0.03

    sweeps = []
    tails_start = []
    for k in range(len(ISNS_CURRENTS)):
        data = wave(folder, f"ota_fb_{k}.dat", ["i(vdrv)"])
        fb_sweep = (REF - data.scale, np.full(data.scale.shape, 0.35), np.real(data["i(vdrv)"]))
        sweep = [fb_sweep]
        for name, level in (("source", REF - 0.15), ("balance", REF), ("sink", REF + 0.15)):
            data = wave(folder, f"ota_{name}_{k}.dat", ["i(vdrv)"])
            keep = data.scale <= reach
            sweep.append((np.full(np.count_nonzero(keep), REF - level), data.scale[keep],
                          np.real(data["i(vdrv)"])[keep]))
        sweeps.append(sweep)
        tails_start.append(np.max(np.abs(fb_sweep[2])))
    shared, tails, rms = fit_amplifier(sweeps, tails_start)
    slope, base = np.polyfit(ISNS_CURRENTS, tails, 1)
    if base <= 0 or slope <= 0:
        raise ModelError(f"tail current {base * 1e6:.3g} uA plus {slope:.3g} times ISNS does not rise with ISNS")
    parameters = dict(shared, tail_base=base, tail_gain=slope)

    # output conductance from the open-DRV gain at low frequency, DRV capacitance above its pole
    data = wave(folder, "ota_open.dat", ["v(drv)", "i(vfb)"])
    freq, gain = data.scale, np.abs(data["v(drv)"])
    if not abs(gain[1] / gain[0] - 1) < 0.01:
        raise ModelError(f"open-DRV run: gain still moves at {freq[0]:.3g} Hz ({gain[0]:.4g}, then {gain[1]:.4g})")
    drv = levels["drv"]
    differences = np.linspace(-0.02, 0.02, 4001)
    currents = amplifier_current(differences, drv, base, dict(parameters, ota_early=1e9))
    k = int(np.argmin(np.abs(currents)))
    gm = abs(np.gradient(currents, differences)[k])
    parameters["ota_early"] = float(base * gain[0] / gm)
    band = (gain > 3) & (gain < 30)
    if np.count_nonzero(band) < 2 or gain[0] < 30:
        raise ModelError(f"open-DRV run: gain {gain[0]:.3g} at {freq[0]:.3g} Hz, no band of 3 to 30 to read the pole")
    parameters["c_drv"] = float(np.median(gm / (2 * np.pi * freq[band] * gain[band])))
    # read where DRV no longer follows FB, so the FB device's gate-drain Miller part has faded
    parameters["c_in"] = capacitance(freq, -data["i(vfb)"], 3e7, "FB input")
    return parameters, levels, {"error amplifier": rms}


def driver_parameters(corner):
    folder = corner.folder
    vt = corner.vt
    gates = np.array(driver_gates(corner))
    rows = [wave(folder, f"ota_driver_{k}.dat", ["i(vg)", "i(vsb)", "v(xota.hold)"]) for k in range(gates.size)]
    drv = rows[0].scale
    if any(row.scale.size != drv.size for row in rows):
        raise ModelError("ota_driver: the DRV sweeps differ in length")
    into_g = np.array([np.real(row["i(vg)"]) for row in rows])
    into_sb = np.array([np.real(row["i(vsb)"]) for row in rows])
    clear = np.array([np.real(row["v(xota.hold)"]) < corner.vdd / 2 for row in rows])

    # With G at 0 the driver carries nothing, so G takes only the release pull-up's leakage. The
    # hold latch can set itself once DRV nears 0, and the points where it is set are left out.
    if not abs(gates[0]) < 1e-9 or not np.any(clear[0]):
        raise ModelError("ota_driver: no point with G at 0 and the hold clear")
    leak = float(np.median(into_g[0][clear[0]]))
    driver = leak - into_g
    grid_drv, grid_g = np.meshgrid(drv, gates)
    region = (grid_drv >= 0.15) & (grid_g > 0.0) & clear
    parameters, rms_driver = fit_driver(grid_drv[region], grid_g[region], driver[region], vt)
    parameters["pullup_leak"] = max(leak, 0.0)

    # the booster's sink at SB 0.6 V, the same for every G
    sink = -into_sb[np.argmin(np.abs(gates - 0.5))]
    found, rms_sink = fit_degenerated(drv[drv >= 0.15], sink[drv >= 0.15], vt, "booster sink")
    parameters.update(sink_a=found["a"], sink_v=found["v"], sink_n=found["n"])

    # booster and its sink against SB
    gates = np.array(BOOSTER_GATES)
    data = wave(folder, "ota_booster.dat", ["i(vsb)"])
    sb, boost = nested(data, "i(vsb)", gates.size)
    grid_sb, grid_g = np.meshgrid(sb, gates)
    found, rms_boost = fit_booster(grid_sb.ravel(), grid_g.ravel(), boost.ravel(), vt)
    parameters.update(found)
    data = wave(folder, "ota_booster_sink.dat", ["i(vsb)"])
    _, both = nested(data, "i(vsb)", gates.size)
    row = int(np.argmin(np.abs(gates - 0.5)))
    sink_curve = boost[row] - both[row]
    full = degenerated(DRV_HIGH, parameters["sink_a"], parameters["sink_v"], parameters["sink_n"], vt)
    keep = sb > 0.005
    parameters["sink_r"], rms_limit = fit_limit(sb[keep], sink_curve[keep], np.full(np.count_nonzero(keep), full),
                                                "booster sink against SB")
    return parameters, {"driver": rms_driver, "booster sink": rms_sink, "booster": rms_boost,
                        "sink limit": rms_limit}


def release_parameters(corner):
    folder = corner.folder
    vt = corner.vt
    data = wave(folder, "ota_release.dat", ["i(vout)", "i(vg)"])
    discharge = -np.real(data["i(vout)"])
    step, rms_step = fit_tanh_step(data.scale - REF, discharge - discharge[0], "release trip")
    parameters = {"release_trip": step["centre"], "release_width": step["width"], "dump": step["level"]}

    on = wave(folder, "ota_release_on.dat", ["i(vg)"])
    off = wave(folder, "ota_release_off.dat", ["i(vg)"])
    lift = np.real(on["i(vg)"] - off["i(vg)"])
    vsg = corner.vdd - on.scale

    # the hold latch, set with the comparator, adds its own small current below the copy's range
    hold = float(np.median(lift[(vsg > 0.1) & (vsg < 0.3)]))
    largest = float(np.max(lift))
    if not 0 < hold < 0.01 * largest:
        raise ModelError(f"release pull-up: hold current {hold:.3g} A against {largest:.3g} A at the most")
    keep = (lift > 4 * hold) & (lift < 0.5 * largest)
    found, rms_lift = fit_pmos(vsg[keep], vsg[keep], lift[keep] - hold, vt, "release pull-up", floor=1e-10)
    parameters.update(pullup_is=found["is"], pullup_vth=found["vth"], pullup_n=found["n"], pullup_hold=hold,
                      pullup_max=largest)

    data = wave(folder, "ota_vout_ac.dat", ["i(vg)", "i(vsb)"])
    # current from VOUT through Cc and Rz arrives at the held G
    parameters["c_c"], parameters["r_z"] = series_rc(data.scale, data["i(vg)"], 1e4, 1e6)
    parameters["c_boost"] = capacitance(data.scale, data["i(vsb)"], 1e5, "booster capacitor")
    data = wave(folder, "ota_g_ac.dat", ["i(vg)"])
    # G's own capacitance is what G sees beyond the path from VOUT
    through = wave(folder, "ota_vout_ac.dat", ["i(vg)"])["i(vg)"]
    parameters["c_g"] = capacitance(data.scale, -data["i(vg)"] - through, 1e4, "G in the OTA")
    return parameters, {"release trip": rms_step, "release pull-up": rms_lift}


def core_parameters(corner):
    folder = corner.folder
    vt = corner.vt
    listing = operating_point(folder, "core.op", corner.vdd)
    vdd = corner.vdd
    gates = None
    vsg_all, vsd_all, body_all, pass_all = [], [], [], []
    for k, drop in enumerate(NW_DROPS):
        data = wave(folder, f"core_pass_{k}.dat", ["i(vout)", "i(vg)", "i(visns)"])
        vouts = outer_levels(vdd - DROP_LAST, vdd - DROP_FIRST, DROP_STEP)
        g, current = nested(data, "i(vout)", vouts.size)
        grid_g, grid_vout = np.meshgrid(g, vouts)
        vsg_all.append((vdd - grid_g).ravel())
        vsd_all.append((vdd - grid_vout).ravel())
        body_all.append(np.full(grid_g.size, drop))
        pass_all.append(current.ravel())
        if k == 0:
            gates = g
            _, replica = nested(data, "i(vg)", vouts.size)
            _, sense = nested(data, "i(visns)", vouts.size)
            replica, sense = replica[0], sense[0]
    vsg, vsd, body = np.concatenate(vsg_all), np.concatenate(vsd_all), np.concatenate(body_all)
    current = np.concatenate(pass_all) / PASS_UNITS
    # the fit weighs the currents that the step and the loop pass through, 0.1 uA to 1 mA
    keep = (current * PASS_UNITS > 1e-7) & (current * PASS_UNITS < 2e-3)
    found, rms_pass = fit_pmos(vsg[keep], vsd[keep], current[keep], vt, "pass unit", body=body[keep], floor=1e-10)
    parameters = {"pass_units": PASS_UNITS, "pass_is": found["is"], "pass_vth": found["vth"], "pass_n": found["n"],
                  "pass_lambda": found["lambda"], "pass_body": found["body"]}

    vsg = vdd - gates
    # replica and sense copy from the lightest load's current to the drive limit's
    keep = (replica > 1e-10) & (replica < 5e-6)
    found, rms_replica = fit_pmos(vsg[keep], vsg[keep], replica[keep], vt, "replica", floor=1e-10)
    parameters.update(replica_is=found["is"], replica_vth=found["vth"], replica_n=found["n"])
    drop = vdd - listing["isns"]
    keep = (sense > 1e-10) & (sense < 2e-5)
    found, rms_sense = fit_pmos(vsg[keep], np.full(np.count_nonzero(keep), drop), sense[keep], vt, "sense copy",
                                floor=1e-10)
    parameters.update(sense_is=found["is"], sense_vth=found["vth"], sense_n=found["n"], sense_drop=drop)
    parameters["clamp_v"] = vdd - listing["xcore.na"]

    data = wave(folder, "core_g_ac.dat", ["i(vg)"])
    parameters["core_c_g"] = capacitance(data.scale, -data["i(vg)"], 1e4, "G in the core")
    data = wave(folder, "core_nw_ac.dat", ["i(vnw)"])
    parameters["c_well"] = capacitance(data.scale, -data["i(vnw)"], 1e4, "NW")
    return parameters, {"pass unit": rms_pass, "replica": rms_replica, "sense copy": rms_sense}


def gate_levels(corner, parameters):
    """G at its floor and where the pass carries 10 and 100 uA at VOUT 0.9 V and NW at VIN."""
    vsg = np.linspace(0.2, corner.vdd, 4001)
    current = pmos(vsg, corner.vdd - VOUT, PASS_UNITS * parameters["pass_is"], parameters["pass_vth"],
                   parameters["pass_n"], corner.vt, parameters["pass_lambda"])
    levels = [FLOOR]
    for load in (10e-6, 100e-6):
        if not current[0] < load < current[-1]:
            raise ModelError(f"the fitted pass array never carries {load * 1e6:g} uA")
        levels.append(corner.vdd - float(np.interp(load, current, vsg)))
    return levels


def well_parameters(corner, gates, start):
    folder = corner.folder
    vt = corner.vt
    nws = outer_levels(corner.vdd - 0.5, corner.vdd, 0.05)
    drv_all, nwg_all, down_all = [], [], []
    restore = None
    for k, g in enumerate(gates):
        data = wave(folder, f"core_well_{k}.dat", ["i(vnw)"])
        drv, into_nw = nested(data, "i(vnw)", nws.size)
        # with DRV at 0 only the pull-up and the clamp act on NW
        idle = into_nw[:, :1]
        if restore is None:
            restore = idle[:, 0]
        down = idle - into_nw
        grid_drv, grid_nw = np.meshgrid(drv, nws)
        drv_all.append(grid_drv.ravel())
        nwg_all.append((grid_nw - g).ravel())
        down_all.append(down.ravel())
    drop = corner.vdd - nws
    keep = drop > 0.005
    found, rms_restore = fit_restore(drop[keep], restore[keep], start["clamp_v"], vt)
    found_well, rms_well = fit_well(np.concatenate(drv_all), np.concatenate(nwg_all), np.concatenate(down_all), vt,
                                    start)
    found.update(found_well)
    return found, {"well pull-up and clamp": rms_restore, "well generator": rms_well}


def divider_parameters(corner):
    folder = corner.folder
    listing = operating_point(folder, "divider.op", VOUT)
    ratio = listing["fb"] / VOUT
    total = VOUT / -listing["vout#branch"]
    if not (0.2 < ratio < 0.5 and total > 0):
        raise ModelError(f"divider: ratio {ratio:.4g} and {total:.4g} Ohm, not a working divider")
    r_bottom = ratio * total
    r_top = total - r_bottom
    data = wave(folder, "divider_ac.dat", ["v(fb)"])
    c_ff, c_fb, rms = fit_divider(data.scale, data["v(fb)"] / 1.0, r_top, r_bottom)
    return {"r_top": r_top, "r_bottom": r_bottom, "c_ff": c_ff, "c_fb": c_fb}, {"divider": rms}


# STEP AND LOOP

def undershoot_of(folder, name):
    data = wave(folder, name, ["v(vout)"])
    time, vout = data.scale, np.real(data["v(vout)"])
    if time[-1] < TSTOP * (1 - 1e-6):
        raise ModelError(f"{name}: stopped at {time[-1]:.4g} s, before {TSTOP:g} s")
    start = TSTEP - (TSTOP - TSETTLE)
    drift = measure.slope(time, vout, start, TSTEP)
    if not abs(drift) < SETTLE_LIMIT:
        raise ModelError(f"{name}: VOUT moves {drift * 1e-3:.3g} mV/us before the step")
    before = measure.time_mean(time, vout, start, TSTEP)
    if not 0.855 < before < 0.945:
        raise ModelError(f"{name}: VOUT at {before:.4g} V before the step")
    return measure.undershoot(time, vout, TSTEP, before), time, vout


def undershoot_error(model, transistors):
    """Distance of the model's undershoot from the transistors', in percent of the latter."""
    if not transistors > 0:
        raise ModelError(f"the transistor step shows no undershoot ({transistors * 1e3:.4g} mV)")
    return 100 * abs(model - transistors) / transistors


def loop_of(folder, k):
    v = wave(folder, f"model_loop_{k}_v.dat", ["v(x)", "i(vprobe)"])
    i = wave(folder, f"model_loop_{k}_i.dat", ["v(x)", "i(vprobe)"])
    try:
        freq, gain = post.probe_gain(v, i)
    except ValueError as error:
        raise ModelError(f"model loop {k}: {error}") from None
    return freq, gain, measure.phase_margin(freq, gain)


def write_columns(path, names, columns):
    data = np.column_stack(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# BENCH

def compile_model(folder):
    osdi = folder / "bunlo_ldo.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {result.stdout.strip()} {result.stderr.strip()}")
    return osdi


def corner_from_environment(folder):
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_NETLIST"]), Path(folder))
    except (KeyError, ValueError) as error:
        raise ModelError(f"signoff environment incomplete or garbled: {error}") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    return corner


def fitted_parameters(corner, pool):
    run = lambda name, text: pool.submit(run_ngspice, corner.folder, name, text)
    first = [run("ota_free", ota_free_deck(corner)), run("ota_drive", ota_drive_deck(corner)),
             run("ota_side", ota_side_deck(corner)), run("divider", divider_deck(corner))]
    for job in first:
        job.result()
    parameters, levels, residuals = amplifier_parameters(corner)
    found, more = driver_parameters(corner)
    parameters.update(found)
    residuals.update(more)
    found, more = release_parameters(corner)
    parameters.update(found)
    residuals.update(more)
    found, more = divider_parameters(corner)
    parameters.update(found)
    residuals.update(more)

    run("core_pass", core_pass_deck(corner, levels)).result()
    found, more = core_parameters(corner)
    parameters.update(found)
    residuals.update(more)
    parameters["c_g"] += parameters.pop("core_c_g")

    gates = gate_levels(corner, parameters)
    run("core_well", core_well_deck(corner, levels, gates)).result()
    start = {"copy_a": parameters["driver_a"] / 8, "copy_v": parameters["driver_v"], "copy_n": parameters["driver_n"],
             "well_threshold": 0.6 * parameters["driver_cap"] / 8, "well_knee": 0.05 * parameters["driver_cap"] / 8,
             "well_gain": 2.0, "gate_is": 1e-7, "gate_vth": 0.4, "gate_n": 1.4, "clamp_v": parameters["clamp_v"]}
    found, more = well_parameters(corner, gates, start)
    parameters.update(found)
    residuals.update(more)
    return parameters, residuals


OUTPUTS = ("ota_*", "core*", "divider*", "transistor_step*", "model_*", "bunlo_ldo*")


def clear_outputs(folder):
    """Remove what an earlier bench left in the folder, so that no figure rests on it."""
    for pattern in OUTPUTS:
        for path in folder.glob(pattern):
            path.unlink()


def bench(folder):
    corner = corner_from_environment(folder)
    clear_outputs(corner.folder)
    osdi = compile_model(corner.folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(run_ngspice, corner.folder, "transistor_step", transistor_step_deck(corner))
        parameters, residuals = fitted_parameters(corner, pool)
        transistors.result()
        listing = operating_point(corner.folder, "transistor_step.op", corner.vdd)
        levels = {name: listing[f"xdut.{inner}"] for name, inner in INNER_NODES.items()}
        model = [pool.submit(run_ngspice, corner.folder, "model_step", model_step_deck(corner, parameters, osdi, levels)),
                 pool.submit(run_ngspice, corner.folder, "model_loop",
                             model_loop_deck(corner, parameters, osdi, levels))]
        for job in model:
            job.result()

    operating_point(corner.folder, "model_step.op", corner.vdd)
    transistor, time_t, vout_t = undershoot_of(corner.folder, "transistor_step.dat")
    model_undershoot, time_m, vout_m = undershoot_of(corner.folder, "model_tran.dat")

    grid = np.arange(0.0, TSTOP + 1e-12, 0.05e-6)
    write_columns(corner.folder / "model_step.dat", ["time_us", "vout_model_v", "vout_transistor_v"],
                  [grid * 1e6, np.interp(grid, time_m, vout_m), np.interp(grid, time_t, vout_t)])
    for k in range(len(LOOP_LOADS)):
        operating_point(corner.folder, f"model_loop_{k}.op", corner.vdd)
    loops = [loop_of(corner.folder, k) for k in range(len(LOOP_LOADS))]
    freq = loops[0][0]
    columns = [freq]
    for _, gain, _ in loops:
        columns += [20 * np.log10(np.abs(gain)), measure.phase_deg(gain)]
    write_columns(corner.folder / "model_loop.dat",
                  ["freq_hz", "gain_db_1ua", "phase_deg_1ua", "gain_db_200ua", "phase_deg_200ua"], columns)

    figures = {"undershoot_error_pct": undershoot_error(model_undershoot, transistor),
               "model_undershoot_mv": model_undershoot * 1e3,
               "transistor_undershoot_mv": transistor * 1e3,
               "model_pm_1ua_deg": loops[0][2],
               "model_pm_200ua_deg": loops[1][2]}
    return figures, parameters, residuals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunlo.model",
                                     description="Fit the regulator model from block runs and compare its load step "
                                                 "with the transistors at the signoff corner.")
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures, parameters, residuals = bench(folder)
    except (ModelError, LogError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(parameters.items()):
        print(f"param_{name} = {value:.6g}")
    for name, value in sorted(residuals.items()):
        print(f"# fit residual, {name}: {value:.3g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
