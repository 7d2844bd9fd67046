import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bunlo import measure
from bunlo.wavefile import LogError, WaveError, read, read_initial_solution, read_op, read_points

SETTLE_LIMIT = 0.1e-3 / 1e-6  # V/s, that is 0.1 mV/us
RIPPLE_LIMIT = 1e-3  # V peak to peak about the fitted line over a settled window
VOUT_LOW = 0.855  # V, lower edge of the output window
PHASE_STEP_LIMIT = 90.0  # degrees between neighbouring loop-gain points
PHASE_CHECK_FLOOR = 1e-3  # |T| below which the phase is not followed: at -60 dB and under it is solver noise
PSRR_FREQUENCY = 1e3  # Hz, unless the POINT line gives fread
RAIL_MARGIN = 0.1  # V that a node may stray outside VSS and the highest driven node
DRIVEN_NODES = ("vin", "vtest", "ref")  # the bench drives these from outside, and the highest bounds the rest

WINDOW_KEYS = ("tsettle", "tstop")
STEP_KEYS = ("tstep", "tsettle", "tstop", "vlow", "vhigh")
STEP_POINTS = 4
RELEASE_POINTS = (1, 2)  # 100 to 10 uA and 200 to 1 uA
WAKEUP_POINT = 3  # 1 to 200 uA
WELL_RETURN_POINT = 2
WELL_RETURN_BAND = 5e-3  # V of VIN - NW that counts as the well back at VIN
WELL_RETURN_VECTORS = ("v(vin)", "v(xdut.xcore.nw)")
READ_KEYS = ("tread", "tstop")
RAMP_KEYS = ("iload", "tramp", "rate", "tend")


class PointFailure(Exception):
    pass


class Run:
    def __init__(self, bench, folder, count):
        self.bench = bench
        self.folder = Path(folder)
        self.failures = []
        try:
            self.points = read_points(self.folder / "run.log", bench, count)
        except LogError as error:
            self.points = None
            self.failures.append(f"{bench}: {error}")

    def attempt(self, compute, *args):
        """Result of compute, or None with the reason recorded."""
        try:
            return compute(self, *args)
        except (PointFailure, ValueError) as failure:
            message = f"{self.bench}: {failure}"
            if failure.args and message not in self.failures:
                self.failures.append(message)
            return None

    def point(self, k, keys=(), listing=True):
        if self.points is None:
            raise PointFailure()
        point = self.points[k]
        if point.failures:
            raise PointFailure(f"{describe(point)}: ngspice logged '{point.failures[0]}'")
        missing = [key for key in keys if key not in point.keys]
        if missing:
            raise PointFailure(f"{describe(point)}: POINT line has no {' '.join(missing)}")
        if listing:
            check_operating_point(point, self.folder / f"{self.bench}_{k}.op")
        return point

    def wave(self, point, name, vectors):
        try:
            wave = read(self.folder / name)
        except WaveError as error:
            raise PointFailure(f"{describe(point)}: {error}") from None
        check_vectors(point, wave, vectors)
        return wave

    def tran(self, k, keys=WINDOW_KEYS, vectors=("v(vout)",), settle=True):
        """Point k's transient, checked to have reached tstop and, if asked, settled."""
        point = self.point(k, keys)
        wave = self.wave(point, f"{self.bench}_{k}.dat", vectors)
        time = wave.scale
        tstop = point.keys["tstop"]
        if wave.scale_name != "time":
            raise PointFailure(f"{describe(point)}: {wave.path.name} is not a transient")
        if np.any(np.diff(time) < 0):
            raise PointFailure(f"{describe(point)}: {wave.path.name} runs backwards in time")
        if time[-1] < tstop * (1 - 1e-6):
            raise PointFailure(f"{describe(point)}: stopped at {time[-1]:.4g} s, before tstop {tstop:.4g} s")
        check_rails(point, wave)
        if settle:
            check_settled(point, wave, point.keys["tsettle"], tstop)
        return point, wave

    def ac(self, k, name, vectors):
        point = self.point(k)
        wave = self.wave(point, name, vectors)
        if wave.scale_name != "frequency" or np.any(np.diff(wave.scale) <= 0) or wave.scale[0] <= 0:
            raise PointFailure(f"{describe(point)}: {name} is not an AC sweep of rising frequency")
        return point, wave


def describe(point):
    conditions = " ".join(f"{key}={point.keys[key]:g}" for key in ("vin", "iload") if key in point.keys)
    return f"point {point.index}" + (f" ({conditions})" if conditions else "")


def check_vectors(point, wave, vectors):
    missing = [vector for vector in vectors if vector not in wave.vectors]
    if missing:
        raise PointFailure(f"{describe(point)}: {wave.path.name} has no {' '.join(missing)}")


def check_operating_point(point, path):
    """Every node of the point's operating point lies between VSS and the highest driven node.

    A false operating point of res_xhigh_po can put an inner node at kilovolts while every saved
    node looks right, so the whole listing is read, AC benches included.
    """
    try:
        listing = read_initial_solution(path) if path.name == "run.log" else read_op(path)
    except (WaveError, LogError) as error:
        raise PointFailure(f"{describe(point)}: {error}") from None
    driven = [listing[name] for name in DRIVEN_NODES if name in listing]
    if not driven:
        raise PointFailure(f"{describe(point)}: {path.name} lists no driven node ({', '.join(DRIVEN_NODES)})")
    top = max(driven)
    outside = measure.nodes_outside(listing, -RAIL_MARGIN, top + RAIL_MARGIN)
    if outside:
        name = max(outside, key=lambda node: abs(outside[node]))
        raise PointFailure(f"{describe(point)}: operating point has {name} at {outside[name]:.4g} V with the "
                           f"highest driven node at {top:.4g} V, outside the rails ({len(outside)} nodes outside)")


def check_rails(point, wave):
    """Every saved node stays between VSS and VIN, which a false operating point does not."""
    if "v(vin)" not in wave.vectors:
        return
    supply = wave["v(vin)"]
    for name in wave.vectors:
        if not name.startswith("v("):
            continue
        value = wave[name]
        outside = (value < -RAIL_MARGIN) | (value > supply + RAIL_MARGIN)
        if np.any(outside):
            k = int(np.flatnonzero(outside)[0])
            raise PointFailure(f"{describe(point)}: {name} is {value[k]:.4g} V at {wave.scale[k]:.4g} s with VIN "
                               f"at {supply[k]:.4g} V, outside the rails")


def check_settled(point, wave, start, stop):
    try:
        drift = measure.slope(wave.scale, wave["v(vout)"], start, stop)
        swing = measure.ripple(wave.scale, wave["v(vout)"], start, stop)
    except ValueError as error:
        raise PointFailure(f"{describe(point)}: {error}") from None
    if not abs(drift) < SETTLE_LIMIT:
        raise PointFailure(f"{describe(point)}: not settled, VOUT moves {drift * 1e-3:.3g} mV/us "
                           f"from {start:.4g} to {stop:.4g} s (limit 0.1 mV/us)")

    # an oscillation can average out of the slope, so its swing about the fitted line is bounded too
    if not swing < RIPPLE_LIMIT:
        raise PointFailure(f"{describe(point)}: not settled, VOUT swings {swing * 1e3:.3g} mV about its trend "
                           f"from {start:.4g} to {stop:.4g} s (limit {RIPPLE_LIMIT * 1e3:g} mV)")


def worst(values):
    """Largest value, nan if any is nan."""
    return float(np.max(np.array(values, dtype=float)))


def figure(result, scale=1.0):
    return float("nan") if result is None else result * scale


# TRANSIENT WINDOWS

def settled_vout(run, k):
    point, wave = run.tran(k)
    return measure.time_mean(wave.scale, wave["v(vout)"], point.keys["tsettle"], point.keys["tstop"])


def supply_current(run, keys=WINDOW_KEYS):
    """Current drawn from VIN, averaged over the settled window."""
    point, wave = run.tran(0, keys)
    currents = [name for name in wave.vectors if name.startswith("i(")]
    if len(currents) != 1:
        raise PointFailure(f"{describe(point)}: {wave.path.name} holds {len(currents)} branch currents, "
                           "1 expected (the VIN supply)")
    # ngspice counts branch current into the positive node, so a supply that delivers reads negative
    drawn = -wave[currents[0]]
    return point, measure.time_mean(wave.scale, drawn, point.keys["tsettle"], point.keys["tstop"])


def vout_read(run, k):
    point, wave = run.tran(k, READ_KEYS, settle=False)
    if not wave.scale[0] <= point.keys["tread"] <= wave.scale[-1]:
        raise PointFailure(f"{describe(point)}: tread {point.keys['tread']:.4g} s outside the run")
    return measure.value_at(wave.scale, wave["v(vout)"], point.keys["tread"])


# BENCHES

def typ(run):
    return {"vout_v": figure(run.attempt(settled_vout, 0))}


def reg(run):
    means = [figure(run.attempt(settled_vout, k)) for k in range(20)]
    return {"vout_min_v": float(np.min(means)), "vout_max_v": float(np.max(means))}


def drive(run):
    """Load current at which VOUT first falls to the window's lower edge on the load ramp."""
    point, wave = run.tran(0, WINDOW_KEYS + RAMP_KEYS)
    keys = point.keys
    if wave.scale[-1] < keys["tend"] * (1 - 1e-6):
        raise PointFailure(f"{describe(point)}: stopped at {wave.scale[-1]:.4g} s, before tend {keys['tend']:.4g} s")
    ramp = wave.scale >= keys["tramp"]
    load = keys["iload"] + keys["rate"] * (wave.scale[ramp] - keys["tramp"])
    current = measure.first_fall(load, wave["v(vout)"][ramp], VOUT_LOW)
    if np.isnan(current):
        raise PointFailure(f"{describe(point)}: VOUT stays above {VOUT_LOW} V up to {load[-1] * 1e6:.4g} uA, "
                           "the end of the ramp")
    return current, current / keys["iload"]


def mc(run):
    current, margin = run.attempt(drive) or (None, None)
    return {"vout_v": figure(run.attempt(settled_vout, 0)),
            "drive_ua": figure(current, 1e6),
            "drive_margin": figure(margin)}


def quiescent_current(run):
    return supply_current(run)[1]


def iq(run):
    return {"iq_ua": figure(run.attempt(quiescent_current), 1e6)}


def ground_current(run):
    point, drawn = supply_current(run, WINDOW_KEYS + ("iload",))
    return drawn - point.keys["iload"]


def ignd(run):
    return {"ignd_ua": figure(run.attempt(ground_current), 1e6)}


def step_response(run, k):
    point, wave = run.tran(k, STEP_KEYS)
    keys = point.keys
    time, vout = wave.scale, wave["v(vout)"]

    # the level before the edge is taken over a window as long as the final one, unless tpre opens it
    tpre = keys.get("tpre", keys["tstep"] - (keys["tstop"] - keys["tsettle"]))
    check_settled(point, wave, tpre, keys["tstep"])
    before = measure.time_mean(time, vout, tpre, keys["tstep"])
    response = {"undershoot": measure.undershoot(time, vout, keys["tstep"], before),
                "overshoot": measure.overshoot(time, vout, keys["tstep"], before)}
    if k in RELEASE_POINTS:
        response["reentry"] = measure.reentry_time(time, vout, keys["tstep"], keys["vlow"], keys["vhigh"])
        if np.isnan(response["reentry"]):
            raise PointFailure(f"{describe(point)}: VOUT ends outside {keys['vlow']:g} to {keys['vhigh']:g} V")

    # a well that has not come back fails its own figure and leaves the point's VOUT figures standing
    if k == WELL_RETURN_POINT:
        response["well_return"] = run.attempt(well_return, point, wave)
    return response


def well_return(run, point, wave):
    """Time from the edge until VIN - NW stays within 5 mV."""
    check_vectors(point, wave, WELL_RETURN_VECTORS)
    bias = wave["v(vin)"] - wave["v(xdut.xcore.nw)"]
    settling = measure.band_return_time(wave.scale, bias, point.keys["tstep"], WELL_RETURN_BAND)
    if np.isnan(settling):
        raise PointFailure(f"{describe(point)}: VIN - NW ends at {bias[-1] * 1e3:.3g} mV, outside "
                           f"{WELL_RETURN_BAND * 1e3:g} mV")
    return settling


def wake_level(run, k):
    """VOUT's mean over the settled window of point k.

    The mean is read whether or not the point has settled, so an output that stays low while it
    oscillates shows its level. The point's settle check fails its other figures.
    """
    point, wave = run.tran(k, STEP_KEYS, settle=False)
    return measure.time_mean(wave.scale, wave["v(vout)"], point.keys["tsettle"], point.keys["tstop"])


def step(run):
    responses = [run.attempt(step_response, k) or {} for k in range(STEP_POINTS)]
    releases = [responses[k] for k in RELEASE_POINTS]
    return {"undershoot_mv": figure(responses[0].get("undershoot"), 1e3),
            "overshoot_mv": worst([figure(response.get("overshoot"), 1e3) for response in releases]),
            "reentry_us": worst([figure(response.get("reentry"), 1e6) for response in releases]),
            "wakeup_mv": figure(responses[WAKEUP_POINT].get("undershoot"), 1e3),
            "wake_vout_v": figure(run.attempt(wake_level, WAKEUP_POINT)),
            "well_return_us": figure(responses[WELL_RETURN_POINT].get("well_return"), 1e6)}


def probe_gain(voltage_run, current_run):
    """Loop gain from the two Tian probe runs, each with v(x) and i(vprobe); ValueError if unusable."""
    freq = voltage_run.scale
    if len(current_run.scale) != len(freq) or not np.allclose(current_run.scale, freq, rtol=1e-9):
        raise ValueError("the two probe runs have different frequencies")
    if np.array_equal(voltage_run["v(x)"], current_run["v(x)"]):
        raise ValueError("the two probe runs are the same, so the sources were not swapped")
    gain = measure.tian_loop_gain(voltage_run["v(x)"], voltage_run["i(vprobe)"],
                                  current_run["v(x)"], current_run["i(vprobe)"])
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain not finite")

    # unwrapping cannot tell a fast phase swing from a wrap once a step nears 180 degrees; far
    # below unity gain, where the solver's residue sets the phase, a jump decides nothing
    step = np.abs(np.diff(measure.phase_deg(gain)))
    heard = np.abs(gain) >= PHASE_CHECK_FLOOR
    step[~(heard[:-1] | heard[1:])] = 0.0
    if step.max() > PHASE_STEP_LIMIT:
        j = int(step.argmax())
        raise ValueError(f"phase moves {step[j]:.0f} degrees between {freq[j]:.3g} and {freq[j + 1]:.3g} Hz, "
                         "too coarse a sweep to follow")
    if np.isnan(measure.unity_gain_frequency(freq, gain)):
        magnitude = np.abs(gain)
        raise ValueError(f"|T| never falls through 1 from {freq[0]:.3g} to {freq[-1]:.3g} Hz "
                         f"(|T| from {magnitude.min():.3g} to {magnitude.max():.3g})")
    return freq, gain


def probe_loop_gain(run, k, stem):
    """Point k's loop gain from the two Tian probe runs stem_v.dat and stem_i.dat.

    Returns the phase margin in degrees, the crossover in Hz and the gain margin in dB.
    """
    point, voltage_run = run.ac(k, f"{stem}_v.dat", ("v(x)", "i(vprobe)"))
    point, current_run = run.ac(k, f"{stem}_i.dat", ("v(x)", "i(vprobe)"))
    try:
        freq, gain = probe_gain(voltage_run, current_run)
    except ValueError as error:
        raise PointFailure(f"{describe(point)}: {error}") from None
    return (measure.phase_margin(freq, gain), measure.unity_gain_frequency(freq, gain),
            measure.gain_margin_db(freq, gain))


def loop_gain(run):
    margin, ugf, gain_margin = probe_loop_gain(run, 0, "loop_0")
    return {"pm_deg": margin, "ugf_khz": ugf * 1e-3, "gain_margin_db": gain_margin}


def loop(run):
    return run.attempt(loop_gain) or dict.fromkeys(("pm_deg", "ugf_khz", "gain_margin_db"), float("nan"))


# LOOP WITH A GATE PATH HELD ON

FORCED_POINTS = {0: "down", 1: "up"}
PATH_ON = 0.1  # V across a path's input diode (PD above VSS, PU below VIN) that shows it conducts


def path_node(run, k, point):
    """Voltage across the input diode of the path that point k holds on, from its operating point."""
    try:
        listing = read_op(run.folder / f"loopforce_{k}.op")
    except (WaveError, LogError) as error:
        raise PointFailure(f"{describe(point)}: {error}") from None
    names = ("xota.pd",) if FORCED_POINTS[k] == "down" else ("xota.pu", "vin")
    missing = [name for name in names if name not in listing]
    if missing:
        raise PointFailure(f"{describe(point)}: loopforce_{k}.op lists no {' '.join(missing)}")
    return listing["xota.pd"] if FORCED_POINTS[k] == "down" else listing["vin"] - listing["xota.pu"]


def forced_margin(run, k):
    """Phase margin of point k, failed unless the path it holds on conducts."""
    point = run.point(k)
    across = path_node(run, k, point)
    if not across >= PATH_ON:
        raise PointFailure(f"{describe(point)}: the {FORCED_POINTS[k]} path does not conduct ({across * 1e3:.3g} mV "
                           f"across its diode, {PATH_ON * 1e3:g} mV needed)")
    margin, _, _ = probe_loop_gain(run, k, f"loopforce_{k}")
    return margin


def loopforce(run):
    margins = {FORCED_POINTS[k]: figure(run.attempt(forced_margin, k)) for k in FORCED_POINTS}
    return {"pm_deg": float(np.min(list(margins.values()))),
            "pm_down_deg": margins["down"],
            "pm_up_deg": margins["up"]}


def startup(run):
    return {"vout_v": figure(run.attempt(vout_read, 0))}


def supply_rejection(run):
    point, wave = run.ac(0, "psrr_0.dat", ("v(vout)", "v(vin)"))
    freq = wave.scale
    fread = point.keys.get("fread", PSRR_FREQUENCY)
    if not freq[0] <= fread <= freq[-1]:
        raise PointFailure(f"{describe(point)}: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {fread:g} Hz")
    return measure.psrr_db(freq, wave["v(vout)"], wave["v(vin)"], fread)


def psrr(run):
    return {"psrr_db": figure(run.attempt(supply_rejection))}


# WELL BIAS

WELL_POINTS = 11
WELL_IDLE_LOAD = 100e-6  # A; up to this load NW must sit at VIN
WELL_VECTORS = ("v(vout)", "v(vin)", "v(xdut.xcore.nw)", "v(xdut.xcore.na)", "i(ejnw)")


def well_point(run, k):
    """Settled load, forward bias VIN - NW, clamp reference VIN - NA and array junction current."""
    point, wave = run.tran(k, WINDOW_KEYS + ("iload",), WELL_VECTORS)
    start, stop = point.keys["tsettle"], point.keys["tstop"]
    mean = {name: measure.time_mean(wave.scale, wave[name], start, stop) for name in WELL_VECTORS}
    # the copy's body current flows from VIN through the forward-biased junctions into NW
    return {"iload": point.keys["iload"],
            "bias": mean["v(vin)"] - mean["v(xdut.xcore.nw)"],
            "reference": mean["v(vin)"] - mean["v(xdut.xcore.na)"],
            "junction": mean["i(ejnw)"]}


def well(run):
    points = [run.attempt(well_point, k) for k in range(WELL_POINTS)]
    if any(point is None for point in points):
        return dict.fromkeys(("idle_bias_mv", "forward_bias_v", "clamp_reference_v", "clamp_excess_mv",
                              "junction_ua"), float("nan"))
    idle = [point["bias"] for point in points if point["iload"] <= WELL_IDLE_LOAD]
    if not idle:
        run.failures.append(f"well: no point at or below {WELL_IDLE_LOAD * 1e6:g} uA")
    deepest = max(points, key=lambda point: point["bias"])
    return {"idle_bias_mv": worst(idle) * 1e3 if idle else float("nan"),
            "forward_bias_v": deepest["bias"],
            "clamp_reference_v": deepest["reference"],
            "clamp_excess_mv": worst([point["bias"] - point["reference"] for point in points]) * 1e3,
            "junction_ua": worst([point["junction"] for point in points]) * 1e6}


def initial_solution(run):
    point = run.point(0, listing=False)
    check_operating_point(point, run.folder / "run.log")


def selftest(run):
    """No figures of its own: the deck prints them, and this checks its operating point."""
    run.attempt(initial_solution)
    return {}


# LOAD-SINK FOLLOWER

SINK_LOOP_POINTS = (0, 1)  # Tian probe runs at code 15 and code 0
SINK_POWERUP_POINTS = (2, 3)  # VTEST edges at code 0 and code 15
SINK_BAND = 0.01  # settling band about the follower node's final value, a fraction of it
SINK_REF_ERROR = 0.05  # largest distance of the settled follower node from REF, a fraction of REF
SINK_NODE = "v(xsink.rs)"


def sink_settling(run, k):
    """Time from the start of the VTEST edge until the follower node stays within 1% of its final value."""
    point, wave = run.tran(k, ("vref", "tedge", "tsettle", "tstop"), vectors=(SINK_NODE,), settle=False)
    keys = point.keys
    time, node = wave.scale, wave[SINK_NODE]
    final = measure.time_mean(time, node, keys["tsettle"], keys["tstop"])
    if not abs(final - keys["vref"]) < SINK_REF_ERROR * keys["vref"]:
        raise PointFailure(f"{describe(point)}: follower node ends at {final:.4g} V with REF at {keys['vref']:g} V")

    # the final window itself must hold still, well inside the band
    drift = measure.slope(time, node, keys["tsettle"], keys["tstop"]) * (keys["tstop"] - keys["tsettle"])
    swing = measure.ripple(time, node, keys["tsettle"], keys["tstop"])
    if not max(abs(drift), swing) < SINK_BAND * final / 4:
        raise PointFailure(f"{describe(point)}: follower node not settled from {keys['tsettle']:.4g} s on "
                           f"(drift {drift * 1e3:.3g} mV, swing {swing * 1e3:.3g} mV)")
    band = SINK_BAND * final
    settling = measure.reentry_time(time, node, keys["tedge"], final - band, final + band)
    if np.isnan(settling):
        raise PointFailure(f"{describe(point)}: follower node ends outside 1% of its final value")
    return settling


def sinkloop(run):
    loops = [run.attempt(probe_loop_gain, k, f"sinkloop_{k}") or (float("nan"),) * 3 for k in SINK_LOOP_POINTS]
    margins, ugfs, gain_margins = zip(*loops)
    settling = [figure(run.attempt(sink_settling, k), 1e6) for k in SINK_POWERUP_POINTS]
    return {"pm_deg": float(np.min(margins)),
            "ugf_mhz": float(np.min(ugfs)) * 1e-6,
            "gain_margin_db": float(np.min(gain_margins)),
            "settle_us": worst(settling)}


BENCHES = {
    "typ": (1, typ),
    "reg": (20, reg),
    "mc": (1, mc),
    "iq": (1, iq),
    "ignd": (1, ignd),
    "step": (STEP_POINTS, step),
    "loop": (1, loop),
    "loopforce": (len(FORCED_POINTS), loopforce),
    "startup": (1, startup),
    "startslow": (1, startup),
    "psrr": (1, psrr),
    "well": (WELL_POINTS, well),
    "sinkloop": (4, sinkloop),
    "selftest": (1, selftest),
}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunlo.post",
                                     description="Print a bench's figures from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    count, figures_of = BENCHES[args.bench]
    run = Run(args.bench, folder, count)
    figures = figures_of(run)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    missed = [name for name, value in figures.items() if not np.isfinite(value)]
    if not missed and not run.failures:
        return 0
    for message in run.failures:
        print(message, file=sys.stderr)
    # signoff quotes the last line, so it carries the first cause
    cause = run.failures[0] if run.failures else f"{args.bench}: no cause recorded"
    print(f"{', '.join(missed)} printed as nan; {cause}" if missed else cause, file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
