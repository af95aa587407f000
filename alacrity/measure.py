"""Waveform measurements of the regulator benches."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the named columns.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = rows[:, header.index(name.lower())]
    return rows[:, 0], columns


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("time and value must be equal, non-trivial arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform has non-finite values or time runs backwards")
    return time, value


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    time, value = _check(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def undershoot(time, vout, step_start, before=100e-9, ceiling=None):
    """Mean VOUT over the 100 ns before the step (or `before`), no higher than ceiling where one is
    given, minus the minimum after it (V)."""
    time, vout = _check(time, vout)
    baseline = window_mean(time, vout, step_start - before, step_start)
    if ceiling is not None:
        baseline = min(baseline, ceiling)
    after = vout[time >= step_start]
    if after.size == 0:
        raise MeasureError("no samples after the step")
    return baseline - float(np.min(after))


def settled_value(time, vout, last=200e-9):
    """Mean VOUT over the last 200 ns of the run (V)."""
    time, vout = _check(time, vout)
    return window_mean(time, vout, time[-1] - last, time[-1])


def last_excursion(time, value, target, band, start):
    """Last instant after start at which |value - target| exceeds band, less start (s).

    Zero when the value never leaves the band after start.
    """
    time, value = _check(time, value)
    after = time >= start
    outside = np.abs(value - target) > band
    hits = np.nonzero(after & outside)[0]
    if hits.size == 0:
        return 0.0
    index = hits[-1]
    if index + 1 < time.size:
        # interpolate the crossing back into the band
        edge = target + math.copysign(band, value[index] - target)
        span = value[index + 1] - value[index]
        fraction = (edge - value[index]) / span if span != 0 else 0.0
        crossing = time[index] + min(max(fraction, 0.0), 1.0) * (time[index + 1] - time[index])
    else:
        crossing = time[index]
    return crossing - start


def recovery(time, vout, step_start, band=15e-3, last=200e-9):
    """Time from the step to the last instant VOUT is over 15 mV from its settled value (s)."""
    settled = settled_value(time, vout, last)
    return last_excursion(time, vout, settled, band, step_start)


def settled_error(time, vout, vref, last=200e-9):
    """Largest |VOUT - vref| over the last 200 ns of the run (V), so that ringing can't hide in a mean."""
    time, vout = _check(time, vout)
    if time[-1] - time[0] < last:
        raise MeasureError(f"the run is shorter than the last {last:g} s")
    inside = time >= time[-1] - last
    return float(np.max(np.abs(vout[inside] - vref)))


def wake_settle(time, vout, vref, pd_fall, band=35e-3):
    """Time from PD falling to the last instant VOUT is over 35 mV from vref (s)."""
    time, vout = _check(time, vout)
    if np.abs(vout[-1] - vref) > band:
        raise MeasureError("VOUT is still outside the band at the end of the run")
    return last_excursion(time, vout, vref, band, pd_fall)


def static_error(time, vout, vref, windows):
    """Largest |VOUT - vref| over a list of (start, stop) windows (V)."""
    time, vout = _check(time, vout)
    if not windows:
        raise MeasureError("no windows given")
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside) or start < time[0] or stop > time[-1]:
            raise MeasureError(f"window {start:g} to {stop:g} has no samples")
        worst = max(worst, float(np.max(np.abs(vout[inside] - vref))))
    return worst


def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop] (A)."""
    return window_mean(time, current, start, stop)


def quiescent_current(time, current, vout, c_out, start, stop, max_drift=5e-3, edge=20e-9):
    """Mean supply current over [start, stop] less the charge put into the output capacitor (A).

    VOUT is taken as its mean over the first and last 20 ns of the window, so that the freeze's
    dither ripple does not enter. A window over which VOUT moves by more than max_drift is not a
    rest state: the code is charging or discharging the capacitor, and no figure is given.
    """
    first = window_mean(time, vout, start, start + edge)
    last = window_mean(time, vout, stop - edge, stop)
    drift = last - first
    if abs(drift) > max_drift:
        raise MeasureError(f"VOUT moved {1e3 * drift:.1f} mV over the quiescent window")
    charge_current = c_out * drift / (stop - start - edge)
    return mean_current(time, current, start, stop) - charge_current


def require_high(time, value, level, start, stop, what):
    """Fail unless value stays above level over the whole of [start, stop]."""
    time, value = _check(time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{what}: window {start:g} to {stop:g} lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, value)
    if not np.any(inside) or np.min(value[inside]) <= level or np.min(edges) <= level:
        raise MeasureError(f"{what}: not high over {start:g} to {stop:g}")


def unit_steps(levels):
    """Increments between adjacent code levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasureError("need at least two finite code levels")
    return np.diff(levels)


def coarse_spread(levels):
    """Largest |unit - mean unit| / mean unit of the coarse steps, in %."""
    units = unit_steps(levels)
    mean = float(np.mean(units))
    if mean <= 0:
        raise MeasureError("mean coarse unit is not positive")
    return 100.0 * float(np.max(np.abs(units - mean))) / mean


def fine_ratio(coarse_levels, fine_levels):
    """All fine units together, in mean coarse units."""
    coarse = unit_steps(coarse_levels)
    fine = unit_steps(fine_levels)
    mean = float(np.mean(coarse))
    if mean <= 0:
        raise MeasureError("mean coarse unit is not positive")
    return float(np.sum(fine)) / mean


def code_count(bits, vdd):
    """Thermometer count from logic waveforms of the code bits (one array a bit)."""
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if not bits:
        raise MeasureError("no code bits")
    return np.sum([bit > vdd / 2 for bit in bits], axis=0)


def coarse_moves(time, count, start, gap=5e-9):
    """Coarse moves after the first burst that follows start.

    A move is a change of the coarse count; changes closer than gap belong to one burst.
    Returns the number of bursts after the first.
    """
    time, count = _check(time, np.asarray(count, dtype=float))
    changes = [time[i] for i in range(1, time.size) if time[i] >= start and count[i] != count[i - 1]]
    if not changes:
        return 0
    bursts = 1
    for earlier, later in zip(changes, changes[1:]):
        if later - earlier > gap:
            bursts += 1
    return bursts - 1


def level_at(time, value, at):
    """Value at one instant, interpolated."""
    time, value = _check(time, value)
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"instant {at:g} lies outside the waveform")
    return float(np.interp(at, time, value))


def first_rise(time, value, level, start, stop):
    """First instant in [start, stop) at which value is above level."""
    time, value = _check(time, value)
    inside = np.nonzero((time >= start) & (time < stop) & (value > level))[0]
    if inside.size == 0:
        raise MeasureError(f"never above {level:g} between {start:g} and {stop:g}")
    return float(time[inside[0]])


def overshoot(time, vout, vref, step_start):
    """Largest VOUT above vref from the step start to the end of the run (V); negative if never above."""
    time, vout = _check(time, vout)
    after = vout[time >= step_start]
    if after.size == 0:
        raise MeasureError("no samples after the step")
    return float(np.max(after)) - vref


def unit_on_times(time, bits, vdd, start):
    """Time of each coarse unit's first turn-on after start, less start (s), by unit number.

    A unit on at start, or never turned on after it, is left out.
    """
    times = {}
    for unit, bit in enumerate(bits, start=1):
        time_checked, bit = _check(time, bit)
        high = bit > vdd / 2
        after = time_checked >= start
        if not np.any(after):
            raise MeasureError(f"no samples after {start:g}")
        first = np.argmax(after)
        if high[first]:
            continue
        rises = np.nonzero(after & high)[0]
        if rises.size:
            times[unit] = float(time_checked[rises[0]]) - start
    return times


def static_error_from_freeze(time, vout, frozen, vref, vdd, start, stop):
    """Largest |VOUT - vref| from the first freeze after start to stop (V), whatever FROZEN does meanwhile.

    Fails unless FROZEN rises in [start, stop) and is high at stop, so that a run that never froze
    or was still re-acquiring at its end gives no figure.
    """
    time, frozen = _check(time, frozen)
    if stop > time[-1] or start < time[0]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    first = first_rise(time, frozen, vdd / 2, start, stop)
    if level_at(time, frozen, stop) <= vdd / 2:
        raise MeasureError(f"FROZEN is low at {stop:g}, the end of the window")
    return static_error(time, vout, vref, [(first, stop)]), first


def coarse_bursts(time, count, start, gap=5e-9):
    """Bursts of coarse moves from start on; changes closer than gap belong to one burst."""
    return coarse_moves(time, count, start, gap) + int(any_move(time, count, start))


def any_move(time, count, start):
    """Whether the coarse count changes at or after start."""
    time, count = _check(time, np.asarray(count, dtype=float))
    after = time[1:] >= start
    return bool(np.any(after & (count[1:] != count[:-1])))


def coarse_reversals(time, count, start):
    """Changes of direction of the coarse count from start on."""
    time, count = _check(time, np.asarray(count, dtype=float))
    steps = np.sign(np.diff(count[time >= start]))
    steps = steps[steps != 0]
    return int(np.count_nonzero(steps[1:] != steps[:-1]))


def move_times(time, count, start):
    """Instants from start on at which the coarse count changes (the first sample of each new count)."""
    time, count = _check(time, np.asarray(count, dtype=float))
    changed = np.nonzero(count[1:] != count[:-1])[0] + 1
    return [float(time[i]) for i in changed if time[i] >= start]


def any_low(time, value, level, start, stop):
    """Whether value is at or below level anywhere in [start, stop]."""
    time, value = _check(time, value)
    inside = (time >= start) & (time <= stop)
    return bool(np.any(value[inside] <= level))


def ramp_start(time, load, before, after, start):
    """Start of the load's ramp from `before` to `after` after start: the last sample at `before`
    ahead of the first sample 1 % of the way to `after` (s)."""
    time, load = _check(time, load)
    at_level = (time >= start) & (np.abs(load - before) <= 1e-6 * abs(before))
    if not np.any(at_level):
        raise MeasureError(f"the load is never at {before:g} after {start:g}")
    first = np.argmax(at_level)
    sign = 1.0 if after > before else -1.0
    moved = np.nonzero((np.arange(time.size) > first) & (sign * (load - before) > 0.01 * abs(after - before)))[0]
    if moved.size == 0:
        raise MeasureError(f"the load never ramps from {before:g} towards {after:g} after {start:g}")
    return float(time[np.nonzero(at_level[:moved[0]])[0][-1]])


def undershoot_below_vref(time, vout, vref, step_start):
    """Mean VOUT over the 50 ns before the step, or vref where that mean lies above it, minus the
    minimum after the step (V): a release's own overshoot before the step does not count."""
    return undershoot(time, vout, step_start, before=50e-9, ceiling=vref)


def step_after_release(time, vout, load, emergency_dn, count, vdd, vref, high, low, start):
    """Figures of a step from `low` back to `high` that follows a release from `high` to `low`
    after start: its undershoot as the load step measures it and from the 50 ns before it, no
    higher than vref, the least VOUT below vref, and the loop's state at the step (coarse code,
    the lower alert on its emergency threshold)."""
    release = ramp_start(time, load, high, low, start)
    step = ramp_start(time, load, low, high, release)
    after = vout[time >= step]
    return {
        "release_start_ns": 1e9 * release,
        "step_after_release_ns": 1e9 * (step - release),
        "coarse_code_at_release": int(count[time <= release][-1]),
        "coarse_code_at_step": int(count[time <= step][-1]),
        "emergency_dn_at_step": int(level_at(time, emergency_dn, step) > vdd / 2),
        "undershoot_after_release_mv": 1e3 * undershoot(time, vout, step),
        "undershoot_below_vref_mv": 1e3 * undershoot_below_vref(time, vout, vref, step),
        "least_below_vref_mv": 1e3 * (vref - float(np.min(after))),
        "coarse_code_after_step": int(count[-1]),
    }


COARSE_BITS = [f"v(xdut.coarse_on{k})" for k in range(1, 9)]


def frozen_release_step(path, vdd, vref, high, low=1e-3, test_release=20e-9, frozen_before=100e-9):
    """Figures of a bench that releases test mode at test_release into the load `high`, waits for
    the loop's own freeze, releases the load to `low` and steps it back to `high`: the first
    freeze after test_release, with FROZEN high over the 100 ns before the release, and the
    step's figures (step_after_release)."""
    time, columns = read_wrdata(path, ["v(vout)", "v(frozen)", "v(load_set)", "v(xdut.sel_emg_dn)"] + COARSE_BITS)
    frozen = columns["v(frozen)"]
    load = columns["v(load_set)"]
    count = code_count([columns[name] for name in COARSE_BITS], vdd)
    release = ramp_start(time, load, high, low, test_release)
    require_high(time, frozen, vdd / 2, release - frozen_before, release, "FROZEN before the release")
    values = {"first_freeze_ns": 1e9 * (first_rise(time, frozen, vdd / 2, test_release, release) - test_release)}
    values.update(step_after_release(time, columns["v(vout)"], load, columns["v(xdut.sel_emg_dn)"], count, vdd, vref,
                                     high, low, test_release))
    return values

