import math

import numpy as np

# forward base-collector voltage at which an npn counts as saturated
NPN_LIMIT_V = 0.3


class MarginError(ValueError):
    pass


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MarginError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MarginError(f"{name} is {value}")
    return value


def mos_margin(pmos, drain, source, vdsat, name="mos"):
    """Saturation margin in volts: drain-source voltage in the device's own sense, less |vdsat|.

    A device biased backwards gets a negative margin rather than the margin of its magnitude."""
    drain = _number(drain, f"{name} drain")
    source = _number(source, f"{name} source")
    vdsat = _number(vdsat, f"{name} vdsat")
    across = source - drain if pmos else drain - source
    return across - abs(vdsat)


def npn_margin(base, collector, name="npn"):
    """Saturation margin in volts: 0.3 V less the forward base-collector voltage."""
    return NPN_LIMIT_V - (_number(base, f"{name} base") - _number(collector, f"{name} collector"))


def worst(values, largest=False):
    """The name and value of the least (or largest) of named values; the first one wins a tie."""
    if not values:
        raise MarginError("no values to choose from")
    checked = {name: _number(value, name) for name, value in values.items()}
    pick = max if largest else min
    name = pick(checked, key=checked.get)
    return name, checked[name]


def settling_error_pct(final, high, low):
    """Largest excursion above or below the final value, in % of it."""
    final = _number(final, "final value")
    if final == 0.0:
        raise MarginError("final value is zero")
    above = _number(high, "highest value") - final
    below = final - _number(low, "lowest value")
    return max(above, below) / abs(final) * 100.0


def overshoot_pct(final, peak):
    """Largest excursion above the final value, in % of it, from the highest value of the whole run.

    The run's highest value includes its last point, so a peak below the final value is refused."""
    final = _number(final, "final value")
    if final == 0.0:
        raise MarginError("final value is zero")
    peak = _number(peak, "highest value")
    if peak < final:
        raise MarginError(f"highest value {peak:g} lies below the final value {final:g}")
    return (peak - final) / abs(final) * 100.0


def peak_after(time, waveforms, start):
    """The name and value of the largest sample of any waveform from start on."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not time.size:
        raise MarginError("time must be one-dimensional and not empty")
    if np.any(np.diff(time) < 0):
        raise MarginError("time goes backwards")
    after = time >= start
    if not np.any(after):
        raise MarginError(f"the waveforms end at {time[-1]:g} s, before {start:g} s")
    peaks = {}
    for name, values in waveforms.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MarginError(f"{name} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values[after])):
            raise MarginError(f"{name} holds a value that is not finite")
        peaks[name] = float(np.max(values[after]))
    return worst(peaks, largest=True)
