import math

import numpy as np

from hemcurve import design


class MeasureError(ValueError):
    pass


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} holds {array[bad]} at index {bad}")
    return array


def _pair(first, second, names):
    first = _vector(first, names[0])
    second = _vector(second, names[1])
    if first.size != second.size:
        raise MeasureError(
            f"{names[0]} has {first.size} points but {names[1]} has {second.size}"
        )
    return first, second


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _target(target):
    target = _scalar(design.TARGET_V if target is None else target, "target")
    if target == 0.0:
        raise MeasureError("target is zero")
    return target


def box_drift_ppm(temperature, voltage):
    temperature, voltage = _pair(temperature, voltage, ("temperature", "voltage"))
    if temperature.size < 2:
        raise MeasureError(f"box drift needs 2 points or more, got {temperature.size}")

    span = temperature.max() - temperature.min()
    if span == 0.0:
        raise MeasureError(f"every temperature is {temperature[0]} C")
    mean = voltage.mean()
    if mean == 0.0:
        raise MeasureError("mean voltage is zero")

    return float((voltage.max() - voltage.min()) / (abs(mean) * span) * 1e6)


def settling_error_pct(time, voltage, t_from):
    time, voltage = _pair(time, voltage, ("time", "voltage"))
    t_from = _scalar(t_from, "t_from")
    if time.size == 0:
        raise MeasureError(f"waveform has no samples, so none at or after {t_from:g} s")
    if np.any(np.diff(time) < 0.0):
        bad = int(np.flatnonzero(np.diff(time) < 0.0)[0]) + 1
        raise MeasureError(
            f"time goes back from {time[bad - 1]:g} s to {time[bad]:g} s at index {bad}"
        )
    if time[-1] < t_from:
        raise MeasureError(
            f"waveform ends at {time[-1]:g} s, before t_from {t_from:g} s"
        )

    final = voltage[-1]
    if final == 0.0:
        raise MeasureError("final value is zero")
    window = voltage[time >= t_from]
    return float(np.max(np.abs(window - final)) / abs(final) * 100.0)


def residual_pct(vbg_trimmed, *, target=None):
    target = _target(target)
    vbg_trimmed = _scalar(vbg_trimmed, "trimmed VBG")
    return abs(vbg_trimmed - target) / abs(target) * 100.0


def reach_margin_pct(vbg_max_code, vbg_min_code, *, target=None):
    target = _target(target)
    upper = _scalar(vbg_max_code, "VBG at the highest code") - target
    lower = target - _scalar(vbg_min_code, "VBG at the lowest code")
    return min(upper, lower) / target * 100.0


def largest_step_pct(codes, vbg, *, target=None):
    target = _target(target)
    codes, vbg = _pair(codes, vbg, ("codes", "vbg"))
    if codes.size < 2:
        raise MeasureError(f"step needs 2 codes or more, got {codes.size}")
    if np.any(codes != np.round(codes)):
        raise MeasureError(f"codes must be integers, got {codes.tolist()}")

    order = np.argsort(codes, kind="stable")
    codes = codes[order].astype(int)
    vbg = vbg[order]

    # a gap or a repeat would hide a step, so both are refused
    gaps = np.flatnonzero(np.diff(codes) != 1)
    if gaps.size:
        index = int(gaps[0])
        raise MeasureError(
            f"codes {codes[index]} and {codes[index + 1]} are not adjacent"
        )

    steps = np.abs(np.diff(vbg))
    worst = int(np.argmax(steps))
    return (
        float(steps[worst] / abs(target) * 100.0),
        (int(codes[worst]), int(codes[worst + 1])),
    )


def _loop_gain(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("frequency and gain must be one-dimensional, of equal length and at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("frequency or gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin of a loop gain T(f) at its first unity crossing, in degrees.

    Returns the margin, the crossing frequency and the gain at the first frequency in dB."""
    frequency, gain = _loop_gain(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below 1 at {frequency[0]:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError("loop gain never falls below 1")
    high = below[0]
    low = high - 1
    # log interpolation of the crossing
    fraction = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    phase = np.unwrap(np.angle(gain))
    crossing = np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low])))
    at_crossing = phase[low] + fraction * (phase[high] - phase[low])
    return 180 + np.degrees(at_crossing), crossing, 20 * np.log10(magnitude[0])


def recovery_us(time, voltage, changes, window, reference, tolerance):
    """Longest time after each change until the voltage stays within tolerance of the reference, in us.

    Returns that time and the change it follows. A voltage still outside at the end of its window raises."""
    time = _vector(time, "time")
    voltage = _vector(voltage, "voltage")
    _pair(time, voltage, ("time", "voltage"))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    if not changes:
        raise MeasureError("no change to measure recovery from")
    worst, after = -1.0, None
    for start in changes:
        inside = (time > start) & (time <= start + window)
        if not np.any(inside) or time[inside][-1] < start + window * 0.99:
            raise MeasureError(f"the waveform does not cover the window after {start * 1e6:g} us")
        outside = np.nonzero(inside & (np.abs(voltage - reference) > tolerance))[0]
        if outside.size and outside[-1] == np.nonzero(inside)[0][-1]:
            raise MeasureError(f"not recovered within {window * 1e6:g} us of the change at {start * 1e6:g} us")
        recovery = time[outside[-1]] - start if outside.size else 0.0
        if recovery > worst:
            worst, after = recovery, start
    return worst * 1e6, after


def _waveform(time, voltage):
    time, voltage = _pair(time, voltage, ("time", "voltage"))
    if time.size < 2:
        raise MeasureError(f"waveform needs 2 samples or more, got {time.size}")
    if np.any(np.diff(time) < 0.0):
        raise MeasureError("time goes backwards")
    return time, voltage


def value_at(time, voltage, at):
    """The waveform's value at a time inside it, interpolated between samples."""
    time, voltage = _waveform(time, voltage)
    at = _scalar(at, "reading time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"no reading at {at:g} s, the waveform runs from {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, voltage))


def settled(early, late, tolerance):
    """The later of two readings of each node, where every node moved by the tolerance at most.

    early and late map node names to readings; a node missing from either or moving further raises."""
    tolerance = _scalar(tolerance, "tolerance")
    if not early or set(early) != set(late):
        raise MeasureError(f"readings of {sorted(early)} against {sorted(late)}")
    moved = {node: _scalar(late[node], f"late reading of {node}") - _scalar(early[node], f"early reading of {node}")
             for node in early}
    still = [f"{node} moved {change * 1e6:+.1f} uV" for node, change in moved.items() if abs(change) > tolerance]
    if still:
        raise MeasureError(f"not settled: {', '.join(still)}, more than {tolerance * 1e6:g} uV")
    return {node: float(late[node]) for node in early}


def line_steps(time, voltage, levels, after, check):
    """Peak error and error after a delay of each supply edge, in % of the value that the edge's level ends at.

    levels holds (start, end) for each edge, the edge starting at start and its level held until end.
    Returns the worst peak and its edge, the worst delayed error and its edge, and the largest
    change over the check time before each edge and at the end of each level, all in %."""
    time, voltage = _waveform(time, voltage)
    after = _scalar(after, "delay")
    check = _scalar(check, "check time")
    if not levels:
        raise MeasureError("no supply edge to measure")
    peaks, errors, changes = [], [], []
    for start, end in levels:
        start, end = _scalar(start, "edge start"), _scalar(end, "level end")
        if not 0.0 < after < end - start or not 0.0 < check < end - start:
            raise MeasureError(f"the level from {start:g} to {end:g} s is too short for a reading {after:g} s "
                               f"after its edge and a check {check:g} s before its end")
        settled = value_at(time, voltage, end)
        if settled == 0.0:
            raise MeasureError(f"the level ending at {end:g} s settles at zero")
        value_at(time, voltage, start - check)
        inside = (time >= start) & (time <= end)
        peaks.append(float(np.max(np.abs(voltage[inside] - settled))) / abs(settled) * 100.0)
        errors.append(abs(value_at(time, voltage, start + after) - settled) / abs(settled) * 100.0)
        before = value_at(time, voltage, start)
        changes += [abs(before - value_at(time, voltage, start - check)) / abs(before) * 100.0,
                    abs(settled - value_at(time, voltage, end - check)) / abs(settled) * 100.0]
    peak_edge = int(np.argmax(peaks))
    error_edge = int(np.argmax(errors))
    return {"peak_pct": peaks[peak_edge], "peak_edge": peak_edge, "error_pct": errors[error_edge],
            "error_edge": error_edge, "change_pct": max(changes)}


def _spectrum(frequency, values, name):
    frequency, values = _pair(frequency, values, ("frequency", name))
    if frequency.size < 2:
        raise MeasureError(f"{name} needs 2 frequencies or more, got {frequency.size}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return np.log10(frequency), values


def _inside(log_frequency, at, name):
    # a relative slack of 1e-9 lets a sweep start or stop exactly on the frequency asked for
    if not log_frequency[0] - 1e-9 <= np.log10(at) <= log_frequency[-1] + 1e-9:
        raise MeasureError(f"{name} {at:g} Hz is outside the sweep, {10 ** log_frequency[0]:g} to "
                           f"{10 ** log_frequency[-1]:g} Hz")
    return min(max(np.log10(at), log_frequency[0]), log_frequency[-1])


def value_at_frequency(frequency, values, at):
    """The value at one frequency, interpolated on a logarithmic frequency axis."""
    log_frequency, values = _spectrum(frequency, values, "values")
    at = _inside(log_frequency, _scalar(at, "frequency"), "frequency")
    return float(np.interp(at, log_frequency, values))


def band_minimum(frequency, values, low, high):
    """The least value from low to high and the frequency where it falls.

    Between samples the minimum is refined by a parabola in log frequency through the lowest
    sample and its neighbours; the band's ends count as samples of their own."""
    log_frequency, values = _spectrum(frequency, values, "values")
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    ends = [_inside(log_frequency, edge, "band edge") for edge in (low, high)]
    inner = (log_frequency > ends[0]) & (log_frequency < ends[1])
    grid = np.concatenate([[ends[0]], log_frequency[inner], [ends[1]]])
    band = np.interp(grid, log_frequency, values)

    lowest = int(np.argmin(band))
    where, least = grid[lowest], band[lowest]
    if 0 < lowest < grid.size - 1:
        x, y = grid[lowest - 1:lowest + 2], band[lowest - 1:lowest + 2]
        curvature, slope, offset = np.polyfit(x, y, 2)
        if curvature > 0:
            vertex = -slope / (2 * curvature)
            if x[0] <= vertex <= x[2]:
                where, least = vertex, min(least, offset - slope ** 2 / (4 * curvature))
    return float(least), float(10 ** where)


def worst_case(figures, lowest=True):
    """The case whose figure is worst (lowest by default) and that figure."""
    if not figures:
        raise MeasureError("no cases to pick the worst from")
    for name, value in figures.items():
        _scalar(value, f"figure of {name}")
    pick = min if lowest else max
    name = pick(figures, key=lambda key: float(figures[key]))
    return name, float(figures[name])


def gain_margin(frequency, gain):
    """Gain margin of a loop gain T(f) in dB, the frequency it is read at, and whether the phase crossed.

    The margin is how far |T| lies below 0 dB where the unwrapped phase crosses -180 degrees,
    the least over every crossing. A phase that never gets there inside the sweep gives the
    margin at the last frequency instead, a lower bound, with crossed false. A loop gain whose
    phase does not start between 0 and -180 degrees has the wrong sign and raises."""
    frequency, gain = _loop_gain(frequency, gain)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain))) + 180
    if not -1 <= phase[0] <= 181:
        raise MeasureError(f"loop gain starts at {phase[0] - 180:.1f} degrees, outside 0 to -180, so its sign is wrong")
    magnitude = 20 * np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)
    crossings = np.flatnonzero(np.sign(phase[:-1]) * np.sign(phase[1:]) <= 0)
    crossings = [index for index in crossings if phase[index] != phase[index + 1]]
    if not crossings:
        return float(-magnitude[-1]), float(frequency[-1]), False

    margins = []
    for index in crossings:
        fraction = phase[index] / (phase[index] - phase[index + 1])
        at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        level = magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index])
        margins.append((-level, 10 ** at))
    margin, at = min(margins)
    return float(margin), float(at), True
