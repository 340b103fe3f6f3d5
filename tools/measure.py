"""Figures of the rectifier's transient benches, from ngspice wrdata tables."""

import numpy as np


class MeasureError(Exception):
    """A table or a waveform that can't give the figure asked for."""


# Table reading

def load_table(path, needed=()):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"garbled table {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no time column")
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not a number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {name.lower(): rows[:, column] for column, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return table


# Windows and averages

def last_cycles(time, period, count):
    """Start and end of the last `count` whole cycles, on the source's own phase."""
    if period <= 0 or count < 1:
        raise MeasureError("period and cycle count must be positive")
    end = np.floor(time[-1] / period * (1 + 1e-9)) * period
    start = end - count * period
    if start < time[0] - 1e-15:
        raise MeasureError(f"the run holds fewer than {count} whole cycles")
    return start, end


def load_step(time, load):
    """Time at which the load current falls to below 60 % of its highest level, after that peak.

    The load starts from zero on an empty rail, so the step is looked for only after the
    current has reached its highest level.
    """
    if len(load) < 2:
        raise MeasureError("no load current")
    top = int(np.argmax(load))
    if load[top] <= 0:
        raise MeasureError("the load never draws current")
    below = np.nonzero(load[top:] < 0.6 * load[top])[0]
    if below.size == 0:
        raise MeasureError("the load current never steps down")
    return float(time[top + below[0]])


def _clip(time, values, start, end):
    """Samples inside [start, end], with both ends interpolated in."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def integral(time, values, start, end):
    t, v = _clip(time, values, start, end)
    return float(np.trapezoid(v, t))


def mean(time, values, start, end):
    if end <= start:
        raise MeasureError("empty window")
    return integral(time, values, start, end) / (end - start)


def drift(time, values, start, end, period):
    """Mean over the last whole cycle of the window less the mean over its first one."""
    if end - start < 2 * period:
        raise MeasureError("a drift needs at least two cycles")
    return mean(time, values, end - period, end) - mean(time, values, start, start + period)


def split_integral(time, values, start, end):
    """Integrals of the positive and the negative part (both returned as magnitudes).

    Each sample step is split at its zero crossing, so a current that changes sign
    inside a step is not smeared into the wrong part.
    """
    t, v = _clip(time, values, start, end)
    positive = negative = 0.0
    for index in range(len(t) - 1):
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        step = t1 - t0
        if v0 >= 0 and v1 >= 0:
            positive += 0.5 * (v0 + v1) * step
        elif v0 <= 0 and v1 <= 0:
            negative -= 0.5 * (v0 + v1) * step
        else:
            cross = t0 + step * v0 / (v0 - v1)
            part0 = 0.5 * v0 * (cross - t0)
            part1 = 0.5 * v1 * (t1 - cross)
            for part in (part0, part1):
                if part > 0:
                    positive += part
                else:
                    negative -= part
    return positive, negative


# Figures

def pin_peak(time, vinp, vinn, start, end):
    t, difference = _clip(time, vinp - vinn, start, end)
    return float(np.max(np.abs(difference)))


def conversion_ratio(time, vinp, vinn, vr, start, end):
    peak = pin_peak(time, vinp, vinn, start, end)
    if peak <= 0:
        raise MeasureError("no input swing")
    return mean(time, vr, start, end) / peak


def efficiency_pct(time, vinp, vinn, ipin, vr, iload, start, end):
    """Load power over the power into the pins, in percent.

    ipin is the current into VINP from the source (it returns through VINN), and
    iload the current drawn from the rail by the load.
    """
    power_in = mean(time, (vinp - vinn) * ipin, start, end)
    power_out = mean(time, vr * iload, start, end)
    if power_in <= 0:
        raise MeasureError(f"power into the pins is {power_in:.3g} W")
    return 100.0 * power_out / power_in


def charge_per_cycle(time, iout, start, end, period):
    """Forward and reverse charge per cycle of the current out of the rail pin."""
    cycles = round((end - start) / period)
    if cycles < 1 or abs(cycles * period - (end - start)) > 1e-3 * period:
        raise MeasureError("the window is not a whole number of cycles")
    forward, reverse = split_integral(time, iout, start, end)
    return forward / cycles, reverse / cycles


def reverse_pct(time, iout, start, end, period, icap=None):
    """Reverse charge over forward charge per cycle, in percent.

    While the rail still rises, part of the forward charge goes into the output capacitor,
    and a ratio to it reads low. With icap, the current into that capacitor, its net charge
    is taken off the forward charge, which leaves the charge of a settled rail.
    """
    forward, reverse = charge_per_cycle(time, iout, start, end, period)
    if icap is not None:
        forward -= integral(time, icap, start, end) / round((end - start) / period)
    if forward <= 0:
        raise MeasureError("no forward charge")
    return 100.0 * reverse / forward


def edges(time, values, threshold, start, end):
    """Times at which the waveform crosses the threshold, either way."""
    t, v = _clip(time, values, start, end)
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    crossing = t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return crossing


def extra_edges(time, values, threshold, start, end, period):
    """Transitions beyond two in each whole cycle, summed over the window."""
    crossings = edges(time, values, threshold, start, end)
    cycles = round((end - start) / period)
    extra = 0
    for cycle in range(cycles):
        low = start + cycle * period
        count = np.count_nonzero((crossings >= low) & (crossings < low + period))
        extra += max(0, count - 2)
    return extra


def held_excess(time, excess, enable, hold, start, end):
    """Largest value that `excess` keeps for at least `hold` seconds while `enable` is true.

    Used for a pin standing above the rail while its switch is off: that is the body
    diode carrying current that the active switch should have carried.
    """
    t, x = _clip(time, excess, start, end)
    _, on = _clip(time, enable.astype(float), start, end)
    best = -np.inf
    for index in range(len(t)):
        if on[index] < 0.5:
            continue
        if t[index] + hold > t[-1]:
            break
        stop = np.searchsorted(t, t[index] + hold, side="right")
        span = slice(index, stop)
        if np.all(on[span] >= 0.5):
            best = max(best, float(np.min(x[span])))
    if best == -np.inf:
        raise MeasureError("the switch is never off for the whole hold time")
    return best


def first_crossing(time, values, threshold, after=0.0):
    """First time after `after` at which the waveform rises through the threshold."""
    mask = time >= after
    t, v = time[mask], values[mask]
    above = v > threshold
    if len(v) == 0:
        raise MeasureError("no samples after the start")
    if above[0]:
        return float(t[0])
    index = np.nonzero(above)[0]
    if len(index) == 0:
        raise MeasureError("the waveform never crosses the threshold")
    k = index[0]
    return float(t[k - 1] + (threshold - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
