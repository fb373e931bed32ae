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
