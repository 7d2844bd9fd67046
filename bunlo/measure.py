import numpy as np

NO_PHASE_CROSSING_DB = 999.0  # gain margin printed when the phase never reaches -180 degrees


# WINDOWS

def check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s outside the data ({time[0]:g} to {time[-1]:g} s)")


def window(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return times, values


def value_at(time, value, t):
    return float(np.interp(t, time, value))


def time_mean(time, value, start, stop):
    """Average over [start, stop], weighting each sample by its time step."""
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def slope(time, value, start, stop, samples=1001):
    """Least-squares slope over [start, stop], in units per second."""
    check_window(time, start, stop)

    # resample first, so that dense time steps around an event do not outweigh the rest
    t = np.linspace(start, stop, samples)
    v = np.interp(t, time, value)
    return float(np.polyfit(t - start, v, 1)[0])


def ripple(time, value, start, stop):
    """Peak-to-peak spread of the samples in [start, stop] about their least-squares line."""
    t, v = window(time, value, start, stop)
    line = slope(time, value, start, stop) * (t - start)
    residual = v - line
    return float(residual.max() - residual.min())


# LOAD STEP

def undershoot(time, value, tstep, before):
    """Deepest fall below before from tstep on, zero if there is none."""
    return max(before - float(np.min(value[time >= tstep])), 0.0)


def overshoot(time, value, tstep, before):
    """Highest rise above before from tstep on, zero if there is none."""
    return max(float(np.max(value[time >= tstep])) - before, 0.0)


def reentry_time(time, value, tstep, low, high):
    """Time from tstep until the value stays inside [low, high]; nan if it ends outside."""
    after = time >= tstep
    t, v = time[after], value[after]
    outside = (v < low) | (v > high)
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(v) - 1:
        return float("nan")
    bound = low if v[last] < low else high
    fraction = (bound - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - tstep)


def band_return_time(time, value, tstep, band):
    """Time from tstep until |value| stays within band; zero if it never leaves, nan if it ends outside."""
    return reentry_time(time, value, tstep, -band, band)


# FIRST CROSSING

def first_fall(sweep, value, level):
    """Sweep value at which the value first falls to level; nan if it never does."""
    below = np.flatnonzero(value <= level)
    if below.size == 0:
        return float("nan")
    k = int(below[0])
    if k == 0:
        return float(sweep[0])
    fraction = (value[k - 1] - level) / (value[k - 1] - value[k])
    return float(sweep[k - 1] + fraction * (sweep[k] - sweep[k - 1]))


# LOOP GAIN

def nodes_outside(listing, low, high):
    """Nodes of an operating-point listing outside low to high; device entries (# or @) are left out."""
    return {name: value for name, value in listing.items()
            if "#" not in name and not name.startswith("@") and not low <= value <= high}


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the two runs of a Tian probe, with 1 + T in the closed-loop denominator.

    The probe injects a current into node x and has its series source between x and the far
    side of the break, positive at x. v is the voltage at x and i the current through the
    series source from x to the far side, once with the series source at 1 (v1, i1) and once
    with the shunt current at 1 (v2, i2). The whole probe turned round gives the same T.
    """
    s = v1 + i2 - 2 * (v1 * i2 - i1 * v2)
    return s / (1 - s)


def phase_deg(gain):
    """Unwrapped phase, starting between -270 and 90 degrees so that positive feedback reads -180."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = phase[0] % 360.0
    if start > 90.0:
        start -= 360.0
    return phase - phase[0] + start


def log_crossing(freq, curve, level):
    """First frequency where curve falls through level, interpolated in log frequency."""
    falls = np.flatnonzero((curve[:-1] > level) & (curve[1:] <= level))
    if falls.size == 0:
        return None
    k = int(falls[0])
    fraction = (curve[k] - level) / (curve[k] - curve[k + 1])
    return float(10 ** (np.log10(freq[k]) + fraction * np.log10(freq[k + 1] / freq[k])))


def at_log_frequency(freq, curve, f):
    return float(np.interp(np.log10(f), np.log10(freq), curve))


def unity_gain_frequency(freq, gain):
    """First frequency where |T| falls through 1; nan if it never does in the sweep."""
    crossing = log_crossing(freq, 20 * np.log10(np.abs(gain)), 0.0)
    return float("nan") if crossing is None else crossing


def phase_margin(freq, gain):
    ugf = unity_gain_frequency(freq, gain)
    if np.isnan(ugf):
        return ugf
    return 180.0 + at_log_frequency(freq, phase_deg(gain), ugf)


def gain_margin_db(freq, gain):
    phase = phase_deg(gain)
    crossing = freq[0] if phase[0] <= -180.0 else log_crossing(freq, phase, -180.0)
    if crossing is None:
        return NO_PHASE_CROSSING_DB
    return -at_log_frequency(freq, 20 * np.log10(np.abs(gain)), crossing)


# SUPPLY REJECTION

def psrr_db(freq, vout, vin, f):
    if not freq[0] <= f <= freq[-1]:
        return float("nan")
    return -at_log_frequency(freq, 20 * np.log10(np.abs(vout / vin)), f)
