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
PATH_SPAN = 0.1  # V, FB on either side of REF in the path runs, past the pair's linear range
PATH_STEP = 0.0025
PATH_HEADROOM = 0.8  # V, VIN - G in the FB sweeps of the path runs
WELL_DRV = 0.8  # V, top of the well run's DRV sweep, with the excess on at every corner
WELL_DROP = 0.6  # V, deepest VIN - NW in the well run, past the replica junction voltage
ENABLE_STEP = 0.0025  # V, G step across the floor detector's threshold
CATCH_LEVELS = (0.1, 0.2, 0.3, 0.4)  # V, PD and VIN - PU where their capacitance is read
UP_TOP = 50e-6  # A, top of the up path fits, what a release needs
TRACK_DELTA = 0.002  # V, CZ either side of VOUT where the branch's conductance is read
TRACK_HEADROOM = 0.9  # V, deepest VIN - G of the tracking run
TRACK_STEP = 0.01
TRACK_LOADS = (0.5e-6, 400e-6)  # A, pass currents over which the tracking conductance is fitted

STEP_FROM = 10e-6
STEP_TO = 100e-6
TSTEP = 100e-6
TSTOP = 300e-6
TSETTLE = 280e-6
LOOP_LOADS = (1e-6, 200e-6)
INNER_NODES = {"g": "g", "drv": "drv", "nw": "xcore.nw"}  # model node, transistor node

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


def channel(vsg, vsd, current, vth, n, vt, lam=0.0):
    """EKV channel current of either type, with its voltages taken positive."""
    u = (vsg - vth) / (n * vt)
    return current * (ekv(u) - ekv(u - vsd / vt)) * (1.0 + lam * forward(vsd))


def saturated(vsg, current, vth, n, vt):
    return current * ekv((vsg - vth) / (n * vt))


def degenerated(drive, a, v, n, vt):
    return a * wexp((drive - v) / (n * vt))


def limited(current, node, resistance):
    """A current that fades once its drain node falls below current times resistance."""
    return current * np.tanh(node / (resistance * current + 1e-18))


def capped(current, cap, sharp):
    return current / (1.0 + (current / cap) ** sharp) ** (1.0 / sharp)


def smooth_min(first, second, sharp):
    return first * second / (first ** sharp + second ** sharp) ** (1.0 / sharp)


def driver_current(drv, g, p, vt):
    core = degenerated(drv, p["driver_a"], p["driver_v"], p["driver_n"], vt)
    return limited(capped(core, p["driver_cap"], p["driver_sharp"]), g, p["driver_r"])


def pair_sides(difference, tail, p):
    """FB-side and REF-side currents of the pair; difference is REF - FB."""
    t = np.tanh((difference - p["ota_offset"]) / p["ota_width"])
    return 0.5 * tail * (1 + t), 0.5 * tail * (1 - t)


def amplifier_current(difference, drv, tail, p):
    """Current into DRV from the pair and its mirror, the catches left out."""
    feed, drain = pair_sides(difference, tail, p)
    top = p["ota_top"] - drv
    source = feed * np.tanh(top / p["ota_top_width"]) * (1 + forward(top) / p["ota_early"])
    sink = drain * np.tanh(drv / p["ota_bottom_width"]) * (1 + forward(drv) / p["ota_early"])
    return source - sink


def balance_offset(difference, drv, p):
    """The ota_offset that balances the pair at REF - FB = difference with DRV at drv."""
    top = p["ota_top"] - drv
    source = np.tanh(top / p["ota_top_width"]) * (1 + forward(top) / p["ota_early"])
    sink = np.tanh(drv / p["ota_bottom_width"]) * (1 + forward(drv) / p["ota_early"])
    return difference - p["ota_width"] * np.arctanh((sink - source) / (sink + source))


def down_catch(drv, fb, pd, p, vt):
    """Current from DRV into PD through the copy of the FB device."""
    return channel(drv - fb, drv - pd, p["down_catch_is"], p["down_catch_vth"], p["down_catch_n"], vt)


def up_catch(difference, drv, pu, tail, p, vt):
    """Current from PU into DRV, a multiple of the REF side that fades as DRV rises."""
    _, drain = pair_sides(difference, tail, p)
    return (p["up_catch_ratio"] * drain * np.exp(-drv / (p["up_catch_n"] * vt))
            * (1 - np.exp(-(pu - drv) / vt)))


def down_diode(pd, p, vt):
    return channel(pd, pd, p["down_diode_is"], p["down_diode_vth"], p["down_diode_n"], vt)


def down_load(pd, p, vt):
    """Current that the dead-zone source and the diode take from PD."""
    return p["down_zone"] * (1 - np.exp(-pd / vt)) + down_diode(pd, p, vt)


def down_current(pd, g, p, vt):
    """Current that the down path sinks from G."""
    mirror = saturated(pd, p["down_gain"] * p["down_diode_is"], p["down_diode_vth"], p["down_diode_n"], vt)
    mirrored = capped(mirror, p["down_cap"], p["down_sharp"])
    return limited(mirrored, g, p["down_r"])


def up_load(drop, p, vt):
    """Current that the dead-zone source and the degenerated diode feed into PU, VIN - PU = drop."""
    return (p["up_zone"] * (1 - np.exp(-drop / vt))
            + degenerated(drop, p["up_diode_a"], p["up_diode_v"], p["up_diode_n"], vt))


def up_current(drop, vsg, p, vt):
    """Current that the up path sources into G, capped by its G-gated copy of the replica."""
    lift = saturated(drop, p["up_source_is"], p["up_source_vth"], p["up_source_n"], vt) + 1e-18
    limit = saturated(vsg, p["up_copy_is"], p["up_copy_vth"], p["up_copy_n"], vt) + 1e-18
    return smooth_min(lift, limit, p["up_sharp"])


def well_down(drv, drop, p, vt):
    """Pull-down from NW with G at its floor, VIN - NW = drop."""
    copy = degenerated(drv, p["well_copy_a"], p["well_copy_v"], p["well_copy_n"], vt)
    excess = p["well_knee"] * softplus((copy - p["well_threshold"]) / p["well_knee"])
    steer = 1.0 / (1.0 + p["steer_ratio"] * np.exp((drop - p["clamp_v"]) / (p["steer_n"] * vt)))
    return p["well_gain"] * excess * steer


def track_copy(vsg, p, vt):
    """G-gated copy of the pass current that biases the tracking device, the replica in saturation."""
    return saturated(vsg, p["replica_is"], p["replica_vth"], p["replica_n"], vt) + 1e-18


def track_drive(copy, p):
    """Drive u that the bias diode gives the tracking device, inverse of copy = track_is ekv(u)."""
    inversion = np.sqrt(copy / p["track_is"])
    return 2 * (inversion + np.log(-np.expm1(-inversion)))


def track_current(u, vds, p, vt):
    """Current from VOUT to CZ through the tracking device at drive u, VOUT - CZ = vds."""
    return p["track_gain"] * p["track_is"] * (ekv(u) - ekv(u - vds / vt))


def track_conductance(copy, p, vt):
    """Conductance of the tracking device at VOUT = CZ, its lag settled."""
    inversion = np.sqrt(copy / p["track_is"])
    return p["track_gain"] * copy / vt * -np.expm1(-inversion) / inversion


def well_restore(drop, p, vt):
    """Pull-up and array junction current into NW at VIN - NW = drop."""
    junction = p["junction_i"] * np.exp((drop - p["clamp_v"]) / (p["junction_n"] * vt))
    return drop / p["r_well"] + junction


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


def fit_channel(vsg, vsd, current, vt, what, body=None, floor=1e-12):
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
        return log_residual(channel(vsg, vsd, x[0], vth, x[2], vt, lam), current, floor)

    x, rms = fit(residual, start, lower, upper, what)
    check_fit(what, rms, 0.15)
    return dict(zip(names, x)), rms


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


def fit_amplifier(sweeps, tails_start):
    """Error amplifier from the pair's current into a held DRV, at each tail current.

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


def fit_up_catch(drv, drain, current, vt):
    """Ratio and slope of the up catch against the REF-side current, with PU held high."""
    # below a nanoampere the drain junctions' leakage takes over, tens of picoamperes when hot
    keep = (current > 1e-9) & (drain > 1e-10)
    if np.count_nonzero(keep) < 5:
        raise ModelError("up catch: no current to fit")

    def residual(x):
        return log_residual(x[0] * drain[keep] * np.exp(-drv[keep] / (x[1] * vt)), current[keep], 1e-10)

    x, rms = fit(residual, [2.0, 1.4], [0.01, 0.5], [100.0, 5.0], "up catch")
    check_fit("up catch", rms, 0.2)
    return {"up_catch_ratio": x[0], "up_catch_n": x[1]}, rms


# each gate path curve: its parameters with start, lower and upper bounds, the current above which
# points count, and the floor of the log residual; a start of None is the largest current seen
PATH_FITS = {
    "down path diode": ({"down_zone": (6e-9, 1e-11, 1e-6), "down_diode_is": (1e-7, 1e-12, 1e-2),
                         "down_diode_vth": (0.4, -0.2, 1.2), "down_diode_n": (1.4, 1.0, 3.0)}, 1e-7, 1e-10),
    "down path": ({"down_gain": (12.0, 0.5, 100.0), "down_cap": (None, 1e-8, 1e-4), "down_sharp": (4.0, 1.0, 20.0),
                   "down_r": (3e4, 1e2, 1e7)}, 1e-7, 1e-8),
    "up path diode": ({"up_zone": (6e-9, 1e-11, 1e-6), "up_diode_a": (1e-8, 1e-12, 1e-4),
                       "up_diode_v": (0.4, -0.5, 1.5), "up_diode_n": (1.4, 1.0, 3.0)}, 3e-8, 1e-10),
    "up path": ({"up_source_is": (1e-6, 1e-12, 1e-2), "up_source_vth": (0.4, -0.2, 1.2),
                 "up_source_n": (1.4, 1.0, 3.0), "up_sharp": (4.0, 1.0, 8.0)}, 1e-7, 1e-8),
}


def fit_path(what, predict, current):
    """Fit the parameters of one gate path curve, predict(params), to the current it passes."""
    bounds, least, floor = PATH_FITS[what]
    if np.count_nonzero(current > least) < 5:
        raise ModelError(f"{what}: no current to fit")
    names = list(bounds)
    start = [np.max(current) if bounds[name][0] is None else bounds[name][0] for name in names]
    lower, upper = [bounds[name][1] for name in names], [bounds[name][2] for name in names]
    x, rms = fit(lambda x: log_residual(predict(dict(zip(names, x))), current, floor), start, lower, upper, what)
    check_fit(what, rms, 0.2)
    return dict(zip(names, x)), rms


def fit_down_load(pd, current, vt):
    """Dead-zone source and diode at PD from the catch current that they take."""
    return fit_path("down path diode", lambda p: down_load(pd, p, vt), current)


def fit_down_output(pd, g, current, diode, vt):
    """Mirror gain, cap and the limit near the G floor of the down path, from PD and G."""
    return fit_path("down path", lambda p: down_current(pd, g, dict(diode, **p), vt), current)


def fit_up_load(drop, current, vt):
    """Dead-zone source and degenerated diode at PU from the catch current that they feed."""
    return fit_path("up path diode", lambda p: up_load(drop, p, vt), current)


def fit_up_output(drop, vsg, current, copy, vt):
    """The up path's output device and the sharpness of its cap, the G-gated copy known."""
    return fit_path("up path", lambda p: up_current(drop, vsg, dict(copy, **p), vt), current)


def fit_well(drv, drop, down, vt, start):
    """Well generator at the G floor: driver copy, threshold, knee, gain and the clamp's steering."""
    names = ["well_copy_a", "well_copy_v", "well_copy_n", "well_threshold", "well_knee", "well_gain",
             "steer_ratio", "steer_n"]

    def residual(x):
        p = dict(zip(names, x), clamp_v=start["clamp_v"])
        return (well_down(drv, drop, p, vt) - down) / (np.abs(down) + 2e-9)

    lower = [1e-12, -0.5, 1.0, 1e-11, 1e-11, 0.2, 0.05, 0.5]
    upper = [1e-3, 1.5, 3.0, 1e-5, 1e-6, 20.0, 50.0, 5.0]
    x, rms = fit(residual, [start[name] for name in names], lower, upper, "well generator")
    check_fit("well generator", rms, 0.5)
    return dict(zip(names, x)), rms


def fit_restore(drop, current, clamp_v, vt):
    """Pull-up resistance and array junction from the current into NW with the pull-down idle."""
    names = ["r_well", "junction_i", "junction_n"]

    def residual(x):
        p = dict(zip(names, x), clamp_v=clamp_v)
        return log_residual(well_restore(drop, p, vt), current, 1e-10)

    x, rms = fit(residual, [2e6, 1e-7, 1.5], [1e4, 1e-13, 0.5], [1e9, 1e-4, 5.0], "well pull-up and junction")
    check_fit("well pull-up and junction", rms, 0.3)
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


def compensation_branch(freq, p):
    """Admittance from VOUT to G: Rz with its shunt capacitor, in series with Cc."""
    omega = 2 * np.pi * freq
    return 1 / (1 / (1j * omega * p["c_c"]) + 1 / (1 / p["r_z"] + 1j * omega * p["c_shunt"]))


def usable_admittance(freq, admittance, what):
    """The admittance as an array, or ModelError if too short, zero or not finite."""
    admittance = np.asarray(admittance)
    if freq.size < 10 or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise ModelError(f"{what}: {freq.size} frequencies, or admittances that are zero or not finite")
    return admittance


def fit_branch(freq, admittance, branch, names, start, lower, upper, what):
    """The named parameters of a branch's admittance, fitted in relative error."""
    def residual(x):
        error = (branch(freq, dict(zip(names, x))) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    x, rms = fit(residual, start, lower, upper, what)
    check_fit(what, rms, 0.02)
    return dict(zip(names, x)), rms


def fit_compensation(freq, admittance):
    """Cc, Rz and the shunt across Rz from the admittance of the branch, the tracking device off."""
    admittance = usable_admittance(freq, admittance, "Cc")
    # Cc from the lowest frequency, Rz from the real part of the impedance there
    start = [np.imag(admittance[0]) / (2 * np.pi * freq[0]), np.real(1 / admittance[0]), 1e-12]
    if not (start[0] > 0 and start[1] > 0):
        raise ModelError(f"Cc: {start[0]:.3g} F and {start[1]:.3g} Ohm at {freq[0]:.3g} Hz, not a series RC")
    return fit_branch(freq, admittance, compensation_branch, ["c_c", "r_z", "c_shunt"], start,
                      [1e-14, 10.0, 0.0], [1e-9, 1e8, 1e-10], "Cc, Rz and shunt")


def well_branch(freq, p):
    """Admittance into NW from VIN with the pull-down off: the pull-up and junction, NW's own
    capacitance, and the compensation plates behind the zero resistor."""
    omega = 2 * np.pi * freq
    return p["g_well"] + 1j * omega * p["c_nw"] + 1 / (p["r_well_zero"] + 1 / (1j * omega * p["c_well"]))


def fit_well_branch(freq, admittance):
    """The plates, the zero resistor in series with them and NW's own capacitance."""
    admittance = usable_admittance(freq, admittance, "NW")
    # the whole capacitance and the conductance from the lowest frequency
    start = [np.real(admittance[0]), 0.5e-12, np.imag(admittance[0]) / (2 * np.pi * freq[0]), 50e3]
    if not (start[0] > 0 and start[2] > 0):
        raise ModelError(f"NW: {start[0]:.3g} S and {start[2]:.3g} F at {freq[0]:.3g} Hz, not a capacitor")
    found, rms = fit_branch(freq, admittance, well_branch, ["g_well", "c_nw", "c_well", "r_well_zero"], start,
                            [0.0, 0.0, 1e-14, 1.0], [1e-3, 1e-10, 1e-9, 1e8], "NW plates and zero")
    del found["g_well"]  # the pull-up and junction have a fit of their own
    return found, rms


def fit_track(copy, conductance, vt):
    """Gain of the tracking device over its bias diode, and the diode's specific current."""
    if np.count_nonzero(conductance > 1e-7) < 5:
        raise ModelError("zero tracking: no conductance to fit")
    names = ["track_gain", "track_is"]

    def residual(x):
        return log_residual(track_conductance(copy, dict(zip(names, x)), vt), conductance, 1e-8)

    x, rms = fit(residual, [32.0, 1e-8], [0.1, 1e-12], [1e4, 1e-3], "zero tracking")
    check_fit("zero tracking", rms, 0.15)
    return dict(zip(names, x)), rms


def fit_lag(freq, transfer, what):
    """Time constant of a single pole from a transfer, down to a tenth of its low-frequency value."""
    transfer = np.asarray(transfer)
    band = np.abs(transfer) > 0.1 * np.abs(transfer[0])
    if np.count_nonzero(band) < 5 or not np.all(np.isfinite(transfer)) or not np.abs(transfer[0]) > 0:
        raise ModelError(f"{what}: no response to fit")
    omega, transfer, level = 2 * np.pi * freq[band], transfer[band], np.real(transfer[0])

    def residual(x):
        error = (x[0] / (1 + 1j * omega * x[1]) - transfer) / abs(level)
        return np.concatenate([error.real, error.imag])

    # start from the frequency where the response has fallen by 3 dB
    corner = freq[band][np.argmin(np.abs(np.abs(transfer) - abs(level) / np.sqrt(2)))]
    bounds = sorted([-10 * level, 10 * level])
    x, rms = fit(residual, [level, 1 / (2 * np.pi * corner)], [bounds[0], 1e-10], [bounds[1], 1e-3], what)
    check_fit(what, rms, 0.05)
    return float(x[1]), rms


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
    # PD and PU held keep both gate paths off, so G carries the driver alone, and the catches'
    # currents are read at their sources
    body = ota_body(corner, f"""Vg g 0 0.5
Vfb fb 0 {REF}
Vdrv drv 0 0.35
Vdown xota.pd 0 0
Vup xota.pu 0 {corner.vdd}""")
    lines = []
    for k, current in enumerate(ISNS_CURRENTS):
        lines += [f"alter iisns dc = {current:g}",
                  "alter vdrv dc = 0.35",
                  f"dc vfb {REF - 0.15:g} {REF + 0.15:g} 0.005",
                  f"wrdata ota_fb_{k}.dat i(vdrv) i(vdown) i(vup)"]
        for name, level in (("source", REF - 0.15), ("balance", REF), ("sink", REF + 0.15)):
            lines += [f"alter vfb dc = {level:g}",
                      f"dc vdrv 0 {DRV_TOP:g} 0.025",
                      f"wrdata ota_{name}_{k}.dat i(vdrv) i(vdown) i(vup)"]
    lines += ["alter iisns dc = 0", f"alter vfb dc = {REF:g}"]
    for k, g in enumerate(driver_gates(corner)):
        lines += [f"alter vg dc = {g:g}",
                  f"dc vdrv {corner.vdd:g} 0 -0.04",
                  f"wrdata ota_driver_{k}.dat i(vg)"]
    return deck(corner, "Bunlo model fit: OTA and gate driver", body, "\n".join(lines))


def driver_gates(corner):
    return DRIVER_GATES + (corner.vdd,)


def path_gate(corner):
    return corner.vdd - PATH_HEADROOM


def ota_paths_deck(corner):
    # A quiet copy with PD and PU held carries the driver alone at the same DRV, FB and G, so the
    # difference of the two G currents is the paths' own. DRV is free in both.
    body = f"""xota vin 0 ref fb drv g vout isns ibn bunlo_ota
xquiet vin 0 ref fb quietdrv quietg vout quietisns quietibn bunlo_ota
Vin vin 0 {corner.vdd}
Vref ref 0 {REF}
Vout vout 0 {VOUT}
Vfb fb 0 {REF}
Vg g 0 {path_gate(corner):g}
Equiet quietg 0 g 0 1
Iisns vin isns 0
Iquiet vin quietisns 0
Vdown xquiet.pd 0 0
Vup xquiet.pu 0 {corner.vdd}"""
    nodes = "i(vg) i(equiet) v(drv) v(xota.pd) v(xota.pu)"
    lines = ["op", "print all > ota_paths.op"]
    for k, current in enumerate(ISNS_CURRENTS):
        lines += [f"alter iisns dc = {current:g}",
                  f"alter iquiet dc = {current:g}",
                  f"dc vfb {REF - PATH_SPAN:g} {REF + PATH_SPAN:g} {PATH_STEP:g}",
                  f"wrdata ota_paths_{k}.dat {nodes} v(quietdrv)"]
    lines += ["alter iisns dc = 0", "alter iquiet dc = 0"]
    for name, level in (("down", REF - PATH_SPAN), ("up", REF + PATH_SPAN)):
        lines += [f"alter vfb dc = {level:g}",
                  f"dc vg 0 {corner.vdd:g} 0.025",
                  f"wrdata ota_{name}_gate.dat {nodes}"]
    lines += [f"alter vfb dc = {REF:g}",
              "alter vout acmag = 1",
              "ac dec 10 1k 10meg",
              "wrdata ota_vout_ac.dat i(vg)",
              "alter vout acmag = 0",
              "alter vg acmag = 1",
              "ac dec 10 1k 10meg",
              "wrdata ota_g_ac.dat i(vg)",
              "alter vg acmag = 0",
              f"alter vg dc = {corner.vdd:g}",
              "alter vout acmag = 1",
              "ac dec 10 1k 10meg",
              "wrdata ota_rc_ac.dat i(vg)",
              "alter vout acmag = 0",
              f"alter vg dc = {path_gate(corner):g}"]
    # the catch nodes' capacitance over the swing that turns their diodes on
    for name, source, rail, sign in (("pd", "vdown", 0.0, 1), ("pu", "vup", corner.vdd, -1)):
        lines.append(f"alter {source} acmag = 1")
        for k, level in enumerate(CATCH_LEVELS):
            lines += [f"alter {source} dc = {rail + sign * level:g}",
                      "ac dec 1 100k 10meg",
                      f"wrdata ota_{name}_ac_{k}.dat i({source})"]
        lines.append(f"alter {source} acmag = 0")
    return deck(corner, "Bunlo model fit: gate paths and compensation", body, "\n".join(lines))


def ota_track_deck(corner, gates):
    # CZ held either side of VOUT reads the conductance from VOUT to CZ as G sweeps the copy, and
    # a small signal on G at the 100 uA level shows TG's lag
    body = ota_body(corner, f"""Vg g 0 {corner.vdd}
Vfb fb 0 {REF}
Vdrv drv 0 0.35
Vdown xota.pd 0 0
Vup xota.pu 0 {corner.vdd}
Vcz xota.cz 0 {VOUT}""")
    low = max(corner.vdd - TRACK_HEADROOM, 0.0)
    lines = ["op",
             "print all > ota_track.op",
             f"dc vg {corner.vdd:g} {low:g} {-TRACK_STEP:g} vcz {VOUT - TRACK_DELTA:g} {VOUT + TRACK_DELTA:g} "
             f"{2 * TRACK_DELTA:g}",
             "wrdata ota_track.dat i(vcz)",
             f"alter vg dc = {gates[-1]:.4g}",
             "alter vg acmag = 1",
             "ac dec 10 1k 100meg",
             "wrdata ota_track_ac.dat v(xota.tg)"]
    return deck(corner, "Bunlo model fit: zero tracking", body, "\n".join(lines))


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
    # FLOOR held keeps the floor detector from flipping as G sweeps, which costs gmin stepping at
    # nearly every point; no current read here passes through it
    body = f"{core_body(corner, levels)}\nVfloor xcore.floor 0 {corner.vdd}"
    return deck(corner, "Bunlo model fit: pass array, replica and sense copy", body, "\n".join(lines))


def core_well_deck(corner, levels, gates):
    # G rises through the floor detector's threshold up to the 10 uA level, with the excess on
    lines = [f"alter vg dc = {FLOOR:g}",
             f"dc vdrv 0 {WELL_DRV:g} 0.02 vnw {corner.vdd - WELL_DROP:g} {corner.vdd:g} 0.05",
             "wrdata core_well.dat i(vnw)",
             f"alter vdrv dc = {WELL_DRV:g}",
             f"alter vnw dc = {corner.vdd - 0.1:g}",
             f"dc vg 0 {max(gates):.4g} {ENABLE_STEP:g}",
             "wrdata core_enable.dat i(vnw)"]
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
nregulator vin vss ref vout fb fb g drv nw bunlo_fitted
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
nregulator vin 0 ref vout fbd x g drv nw bunlo_fitted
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

def pair_current(data):
    """Current into a held DRV from the pair and mirror alone: the catches' currents added back."""
    return np.real(data["i(vdrv)"] + data["i(vdown)"] + data["i(vup)"])


def amplifier_parameters(corner):
    folder = corner.folder
    free = operating_point(folder, "ota_free.op", corner.vdd)
    levels = {"isns": free["isns"], "ibn": free["ibn"], "drv": free["drv"]}
    # above the tail node the FB device's drain junction conducts, which no running point reaches
    reach = free["xota.tail"] + 0.03

    vectors = ["i(vdrv)", "i(vdown)", "i(vup)"]
    sweeps = []
    tails_start = []
    for k in range(len(ISNS_CURRENTS)):
        data = wave(folder, f"ota_fb_{k}.dat", vectors)
        fb_sweep = (REF - data.scale, np.full(data.scale.shape, 0.35), pair_current(data))
        sweep = [fb_sweep]
        for name, level in (("source", REF - 0.15), ("balance", REF), ("sink", REF + 0.15)):
            data = wave(folder, f"ota_{name}_{k}.dat", vectors)
            keep = data.scale <= reach
            sweep.append((np.full(np.count_nonzero(keep), REF - level), data.scale[keep], pair_current(data)[keep]))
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
    # The balance comes from the open-DRV operating point, because the large-signal fit blurs an
    # offset of a few mV, and the paths' thresholds and VOUT's level both rest on it.
    parameters["ota_offset"] = float(balance_offset(REF - free["fb"], drv, parameters))
    band = (gain > 3) & (gain < 30)
    if np.count_nonzero(band) < 2 or gain[0] < 30:
        raise ModelError(f"open-DRV run: gain {gain[0]:.3g} at {freq[0]:.3g} Hz, no band of 3 to 30 to read the pole")
    parameters["c_drv"] = float(np.median(gm / (2 * np.pi * freq[band] * gain[band])))
    # read where DRV no longer follows FB, so the FB device's gate-drain Miller part has faded
    parameters["c_in"] = capacitance(freq, -data["i(vfb)"], 3e7, "FB input")
    return parameters, levels, {"error amplifier": rms}


def catch_parameters(corner, amplifier):
    """Both catches from the held-DRV sweeps, their drains held by PD at 0 and PU at VIN."""
    folder = corner.folder
    vt = corner.vt
    fbs, drvs, downs, ups, drains = [], [], [], [], []
    for k, isns in enumerate(ISNS_CURRENTS):
        tail = amplifier["tail_base"] + amplifier["tail_gain"] * isns
        for name, level in (("source", REF - 0.15), ("balance", REF), ("sink", REF + 0.15)):
            data = wave(folder, f"ota_{name}_{k}.dat", ["i(vdown)", "i(vup)"])
            fbs.append(np.full(data.scale.size, level))
            drvs.append(data.scale)
            downs.append(np.real(data["i(vdown)"]))
            ups.append(-np.real(data["i(vup)"]))
            drains.append(np.full(data.scale.size, pair_sides(REF - level, tail, amplifier)[1]))
    fb, drv, down, up, drain = (np.concatenate(column) for column in (fbs, drvs, downs, ups, drains))

    # The down catch acts with FB within a few tens of mV of REF, so it is fitted where FB is at
    # REF. With FB far below, its body (the tail node) sits further above DRV and body effect
    # raises its threshold.
    keep = (fb == REF) & (down > 1e-9) & (down < 5e-6)
    found, rms_down = fit_channel(drv[keep] - fb[keep], drv[keep], down[keep], vt, "down catch", floor=1e-11)
    parameters = {"down_catch_is": found["is"], "down_catch_vth": found["vth"], "down_catch_n": found["n"]}
    # the up catch likewise acts with FB at or above REF
    keep = fb >= REF
    more, rms_up = fit_up_catch(drv[keep], drain[keep], up[keep], vt)
    parameters.update(more)
    return parameters, {"down catch": rms_down, "up catch": rms_up}


def driver_parameters(corner):
    folder = corner.folder
    gates = np.array(driver_gates(corner))
    rows = [wave(folder, f"ota_driver_{k}.dat", ["i(vg)"]) for k in range(gates.size)]
    drv = rows[0].scale
    if any(row.scale.size != drv.size for row in rows):
        raise ModelError("ota_driver: the DRV sweeps differ in length")
    into_g = np.array([np.real(row["i(vg)"]) for row in rows])

    # with G at 0 the driver carries nothing, so G takes only the leakage of what else sits on it
    if not abs(gates[0]) < 1e-9:
        raise ModelError("ota_driver: no sweep with G at 0")
    driver = np.median(into_g[0]) - into_g
    grid_drv, grid_g = np.meshgrid(drv, gates)
    region = (grid_drv >= 0.15) & (grid_g > 0.0)
    parameters, rms = fit_driver(grid_drv[region], grid_g[region], driver[region], corner.vt)
    return parameters, {"driver": rms}


def path_sweeps(corner):
    """FB and G sweeps of the paths, each column over all points, and which sweep a point is from."""
    folder = corner.folder
    operating_point(folder, "ota_paths.op", corner.vdd)
    vectors = ["i(vg)", "i(equiet)", "v(drv)", "v(xota.pd)", "v(xota.pu)"]
    columns = []

    def add(data, difference, g, index, sweep):
        count = data.scale.size
        columns.append((difference, g, np.full(count, index), np.real(data["i(vg)"] - data["i(equiet)"]),
                        np.real(data["v(drv)"]), np.real(data["v(xota.pd)"]), np.real(data["v(xota.pu)"]),
                        np.full(count, sweep)))

    for k in range(len(ISNS_CURRENTS)):
        data = wave(folder, f"ota_paths_{k}.dat", vectors + ["v(quietdrv)"])
        apart = np.max(np.abs(np.real(data["v(drv)"] - data["v(quietdrv)"])))
        if not apart < 0.05:
            raise ModelError(f"ota_paths_{k}.dat: DRV of the quiet copy strays by {apart * 1e3:.3g} mV")
        add(data, REF - data.scale, np.full(data.scale.size, path_gate(corner)), k, "fb")
    for name, difference in (("down", PATH_SPAN), ("up", -PATH_SPAN)):
        data = wave(folder, f"ota_{name}_gate.dat", vectors)
        add(data, np.full(data.scale.size, difference), data.scale, 0, name)
    names = ("difference", "g", "index", "current", "drv", "pd", "pu", "sweep")
    return {name: np.concatenate(column) for name, column in zip(names, zip(*columns))}


def catch_capacitance(corner, name, source):
    values = []
    for k in range(len(CATCH_LEVELS)):
        data = wave(corner.folder, f"ota_{name}_ac_{k}.dat", [f"i({source})"])
        values.append(capacitance(data.scale, -data[f"i({source})"], 1e6, name.upper()))
    return float(np.mean(values))


def path_parameters(corner, known):
    """Down and up paths from the catch nodes' levels in the FB and G sweeps."""
    vt = corner.vt
    point = path_sweeps(corner)
    tail = known["tail_base"] + known["tail_gain"] * np.array(ISNS_CURRENTS)[point["index"]]
    fb = REF - point["difference"]
    drop = corner.vdd - point["pu"]
    vsg = corner.vdd - point["g"]
    parameters, residuals = {}, {}

    # a positive current leaves the OTA at G, which is the up path's direction
    down_side = (point["sweep"] == "fb") & (point["difference"] > 0)
    down_side |= (point["sweep"] == "down") & (point["g"] > 0)
    pd = point["pd"][down_side]
    caught = down_catch(point["drv"][down_side], fb[down_side], pd, known, vt)
    found, residuals["down path diode"] = fit_down_load(pd, caught, vt)
    parameters.update(found)
    found, residuals["down path"] = fit_down_output(pd, point["g"][down_side], -point["current"][down_side],
                                                    parameters, vt)
    parameters.update(found)

    up_side = (point["sweep"] == "fb") & (point["difference"] < 0)
    caught = up_catch(point["difference"][up_side], point["drv"][up_side], point["pu"][up_side], tail[up_side], known,
                      vt)
    found, residuals["up path diode"] = fit_up_load(drop[up_side], caught, vt)
    parameters.update(found)

    # At full imbalance PU sits low and the up path is its G-gated copy alone. The model takes the
    # copy in saturation, which it leaves only below a nanoampere, and the fit stops at the tens of
    # microamperes that a release needs, below the currents where the short copies leave the
    # square law.
    full = (point["sweep"] == "up") & (point["current"] > 1e-9) & (point["current"] < UP_TOP)
    far = np.full(np.count_nonzero(full), 10.0)
    copy, residuals["up path copy"] = fit_channel(vsg[full], far, point["current"][full], vt, "up path copy",
                                                  floor=1e-10)
    parameters.update(up_copy_is=copy["is"], up_copy_vth=copy["vth"], up_copy_n=copy["n"])
    up_side &= point["current"] < UP_TOP
    found, residuals["up path"] = fit_up_output(drop[up_side], vsg[up_side], point["current"][up_side], parameters,
                                                vt)
    parameters.update(found)
    parameters.update(c_down=catch_capacitance(corner, "pd", "vdown"), c_up=catch_capacitance(corner, "pu", "vup"))
    return parameters, residuals


def compensation_parameters(corner):
    folder = corner.folder
    # current from VOUT through the branch arrives at G, held at VIN so that the copy is off
    data = wave(folder, "ota_rc_ac.dat", ["i(vg)"])
    parameters, rms = fit_compensation(data.scale, data["i(vg)"])

    # G's own capacitance is what G sees beyond the path from VOUT, both read at the path runs' G
    through = wave(folder, "ota_vout_ac.dat", ["i(vg)"])["i(vg)"]
    data = wave(folder, "ota_g_ac.dat", ["i(vg)"])
    parameters["c_g"] = capacitance(data.scale, -data["i(vg)"] - through, 1e4, "G in the OTA")
    return parameters, {"compensation": rms}


def track_parameters(corner, known, gates):
    """Tracking gain from the conductance from VOUT to CZ against G, and the lag of its gate."""
    folder = corner.folder
    vt = corner.vt
    operating_point(folder, "ota_track.op", corner.vdd)
    data = wave(folder, "ota_track.dat", ["i(vcz)"])
    g, current = nested(data, "i(vcz)", 2)
    conductance = (current[0] - current[1]) / (2 * TRACK_DELTA)
    vsg = corner.vdd - g
    if not abs(vsg[0]) < 1e-6:
        raise ModelError("ota_track.dat: the G sweep does not start at VIN")
    # with G at VIN the copy is off and Rz alone joins VOUT to CZ
    rest = conductance[0]
    if not abs(rest * known["r_z"] - 1) < 0.05:
        raise ModelError(f"ota_track.dat: {1 / rest:.4g} Ohm from VOUT to CZ with the copy off, "
                         f"against Rz of {known['r_z']:.4g} Ohm")

    load = channel(vsg, corner.vdd - VOUT, PASS_UNITS * known["pass_is"], known["pass_vth"], known["pass_n"], vt,
                   known["pass_lambda"])
    keep = (load > TRACK_LOADS[0]) & (load < TRACK_LOADS[1])
    parameters, rms = fit_track(track_copy(vsg[keep], known, vt), conductance[keep] - rest, vt)

    # The lag is fitted from TG's response at the 100 uA level, where a wake-up ends, rather than
    # taken from the 1 Mohm and 0.3 pF of the deck. The bias diode's resistance at that level adds
    # to the 1 Mohm.
    data = wave(folder, "ota_track_ac.dat", ["v(xota.tg)"])
    parameters["track_lag"], rms_lag = fit_lag(data.scale, data["v(xota.tg)"], "tracking lag")
    return parameters, {"zero tracking": rms, "tracking lag": rms_lag}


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
    found, rms_pass = fit_channel(vsg[keep], vsd[keep], current[keep], vt, "pass unit", body=body[keep], floor=1e-10)
    parameters = {"pass_units": PASS_UNITS, "pass_is": found["is"], "pass_vth": found["vth"], "pass_n": found["n"],
                  "pass_lambda": found["lambda"], "pass_body": found["body"]}

    vsg = vdd - gates
    # replica and sense copy from the lightest load's current to the drive limit's
    keep = (replica > 1e-10) & (replica < 5e-6)
    found, rms_replica = fit_channel(vsg[keep], vsg[keep], replica[keep], vt, "replica", floor=1e-10)
    parameters.update(replica_is=found["is"], replica_vth=found["vth"], replica_n=found["n"])
    drop = vdd - listing["isns"]
    keep = (sense > 1e-10) & (sense < 2e-5)
    found, rms_sense = fit_channel(vsg[keep], np.full(np.count_nonzero(keep), drop), sense[keep], vt, "sense copy",
                                floor=1e-10)
    parameters.update(sense_is=found["is"], sense_vth=found["vth"], sense_n=found["n"], sense_drop=drop)
    parameters["clamp_v"] = vdd - listing["xcore.na"]

    data = wave(folder, "core_g_ac.dat", ["i(vg)"])
    parameters["core_c_g"] = capacitance(data.scale, -data["i(vg)"], 1e4, "G in the core")
    data = wave(folder, "core_nw_ac.dat", ["i(vnw)"])
    found, rms_well = fit_well_branch(data.scale, -data["i(vnw)"])
    parameters.update(found)
    return parameters, {"pass unit": rms_pass, "replica": rms_replica, "sense copy": rms_sense, "NW plates": rms_well}


def gate_levels(corner, parameters):
    """G at its floor and where the pass carries 10 and 100 uA at VOUT 0.9 V and NW at VIN."""
    vsg = np.linspace(0.2, corner.vdd, 4001)
    current = channel(vsg, corner.vdd - VOUT, PASS_UNITS * parameters["pass_is"], parameters["pass_vth"],
                   parameters["pass_n"], corner.vt, parameters["pass_lambda"])
    levels = [FLOOR]
    for load in (10e-6, 100e-6):
        if not current[0] < load < current[-1]:
            raise ModelError(f"the fitted pass array never carries {load * 1e6:g} uA")
        levels.append(corner.vdd - float(np.interp(load, current, vsg)))
    return levels


def well_parameters(corner, start):
    folder = corner.folder
    vt = corner.vt
    nws = outer_levels(corner.vdd - WELL_DROP, corner.vdd, 0.05)
    data = wave(folder, "core_well.dat", ["i(vnw)"])
    drv, into_nw = nested(data, "i(vnw)", nws.size)
    # with DRV at 0 only the pull-up and the array junction act on NW
    restore = into_nw[:, 0]
    down = restore[:, None] - into_nw
    grid_drv, grid_nw = np.meshgrid(drv, nws)
    drop = corner.vdd - nws
    keep = drop > 0.005
    found, rms_restore = fit_restore(drop[keep], restore[keep], start["clamp_v"], vt)
    more, rms_well = fit_well(grid_drv.ravel(), corner.vdd - grid_nw.ravel(), down.ravel(), vt, start)
    found.update(more)

    # the floor detector: the pull-down against G, where the highest G leaves it off
    data = wave(folder, "core_enable.dat", ["i(vnw)"])
    into_nw = np.real(data["i(vnw)"])
    step, rms_enable = fit_tanh_step(-data.scale[::-1], (into_nw[-1] - into_nw)[::-1], "floor detector")
    # the sweep cannot resolve a narrower step, and a narrower one only stiffens the transient
    found.update(enable_level=-step["centre"], enable_width=max(step["width"], ENABLE_STEP / 2))
    return found, {"well pull-up and junction": rms_restore, "well generator": rms_well, "floor detector": rms_enable}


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
             run("ota_paths", ota_paths_deck(corner)), run("divider", divider_deck(corner))]
    for job in first:
        job.result()
    parameters, levels, residuals = amplifier_parameters(corner)
    for found, more in (catch_parameters(corner, parameters), driver_parameters(corner), divider_parameters(corner)):
        parameters.update(found)
        residuals.update(more)
    found, more = path_parameters(corner, parameters)
    parameters.update(found)
    residuals.update(more)
    found, more = compensation_parameters(corner)
    parameters.update(found)
    residuals.update(more)

    run("core_pass", core_pass_deck(corner, levels)).result()
    found, more = core_parameters(corner)
    parameters.update(found)
    residuals.update(more)
    parameters["c_g"] += parameters.pop("core_c_g")

    gates = gate_levels(corner, parameters)
    final = [run("core_well", core_well_deck(corner, levels, gates)), run("ota_track", ota_track_deck(corner, gates))]
    for job in final:
        job.result()
    start = {"well_copy_a": parameters["driver_a"] / 8, "well_copy_v": parameters["driver_v"],
             "well_copy_n": parameters["driver_n"], "well_threshold": 0.7 * parameters["driver_cap"] / 8,
             "well_knee": 0.05 * parameters["driver_cap"] / 8, "well_gain": 2.0, "steer_ratio": 2.0, "steer_n": 1.5,
             "clamp_v": parameters["clamp_v"]}
    found, more = well_parameters(corner, start)
    parameters.update(found)
    residuals.update(more)
    found, more = track_parameters(corner, parameters, gates)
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
