import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from hemcurve import design

# NIST 2010, as the model is compiled with PHYSICAL_CONSTANTS_NIST2010
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_K = 300.15

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "hemcurve.va"
COMPILED = ROOT / "build" / "model" / "hemcurve.osdi"

RATIOS = ("feed1", "feed2", "feed3", "pedestal", "sink1p", "sink2p", "sink3p", "sink1c", "sink2c", "sink3c",
          "sink_e3", "feed13")
GMID = {"p": "feed1", "n": "sink1p", "pc": "reference_c", "nc": "sink1c"}

# mirror devices of the model: cell, instance and kind; each takes the kit's sigma of its kind's unit
# scaled by the square root of the unit's area over its own
MIRRORS = {
    "mp5": ("hemcurve_core", "xmp5", "pmos"), "mp7": ("hemcurve_core", "xmp7", "pmos"),
    "feed1": ("hemcurve_stack", "xmpa1", "pmos"), "feed2": ("hemcurve_stack", "xmpa2", "pmos"),
    "feed3": ("hemcurve_stack", "xmpa3", "pmos"), "pedestal": ("hemcurve_stack", "xmpp", "pmos"),
    "mpr": ("hemcurve_stack", "xmpr", "pmos"), "mnrp": ("hemcurve_stack", "xmnrp", "nmos"),
    "sink1p": ("hemcurve_stack", "xmns1p", "nmos"), "sink2p": ("hemcurve_stack", "xmns2p", "nmos"),
    "sink3p": ("hemcurve_stack", "xmns3p", "nmos"), "mp12": ("hemcurve_ictat", "xmp12", "pmos"),
    "mpq": ("hemcurve_stack", "xmpq", "pmos"), "mnrc": ("hemcurve_stack", "xmnrc", "nmos"),
    "sink1c": ("hemcurve_stack", "xmns1c", "nmos"), "sink2c": ("hemcurve_stack", "xmns2c", "nmos"),
    "sink3c": ("hemcurve_stack", "xmns3c", "nmos"), "mpo": ("hemcurve_output", "xmpo", "pmos"),
    "mnro": ("hemcurve_output", "xmnro", "nmos"), "mnso": ("hemcurve_output", "xmnso", "nmos"),
    "mp11": ("hemcurve_ictat", "xmp11", "pmos"),
}
_SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")


def mirror_areas(subcircuits):
    """Gate area of each mirror device in um2, from the cells' netlists."""
    areas = {}
    for device, (cell, instance, _) in MIRRORS.items():
        if cell not in subcircuits:
            raise ModelError(f"no cell {cell} for {device}")
        element = next((item for item in subcircuits[cell].elements if item.name == instance), None)
        if element is None:
            raise ModelError(f"{cell} has no {instance}")
        sizes = dict(_SIZE.findall(element.parameters))
        if set(sizes) != {"w", "l"}:
            raise ModelError(f"{cell} {instance} gives no w and l in um: {element.parameters!r}")
        areas[device] = float(sizes["w"]) * float(sizes["l"])
    return areas


# npn groups and their unit counts
GROUPS = {"q1": 16, "q2": 128, "dense1": 2, "dense2": 2, "dense3": 2, "sparse1": 16, "sparse2": 16, "sparse3": 16,
          "q3": 2, "q13": 2}
# resistors: the geometry whose sigma they take, and how many such pieces in series
RESISTOR_PIECES = {"r2": ("r2", 4), "r34": ("r34", 2), "r8": ("r8", 4), "r5": ("r5", 1), "r6": ("r6", 1),
                   "r7": ("r7", 1), "rd": ("rd", 5)}
SEGMENT_UNITS = (1, 2, 4, 8, 16)

SAMPLES = 10_000
SAMPLE_SEED = 27
YIELD_RESIDUAL_PCT = 0.25
YIELD_DRIFT_PPM = 30.0


class ModelError(ValueError):
    pass


def thermal_voltage(kelvin):
    return BOLTZMANN * np.asarray(kelvin, dtype=float) / CHARGE


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise ModelError(f"{name}: input holds a value that is not finite")


def unit_vbe(parameters, kelvin, collector):
    """vbe of one unit npn at a collector current, in the vbic form of the kit's model."""
    kelvin = np.asarray(kelvin, dtype=float)
    vt = thermal_voltage(kelvin)
    nf_t = parameters["nf"] * (1 + parameters["tnf"] * (kelvin - NOMINAL_K))
    ln_is_t = (parameters["ln_is"] + parameters["xis"] / parameters["nf"] * np.log(kelvin / NOMINAL_K)
               + (kelvin / NOMINAL_K - 1) * parameters["ea"] / (parameters["nf"] * vt))
    return nf_t * vt * (np.log(collector) - ln_is_t)


def fit_npn(celsius, collector, vbe):
    """ln_is, ea, xis, nf and tnf of a unit npn from vbe over temperature (rows) and current (columns)."""
    celsius, collector, vbe = (np.asarray(array, dtype=float) for array in (celsius, collector, vbe))
    _finite("npn fit", celsius, collector, vbe)
    if collector.shape != vbe.shape or collector.shape[0] != celsius.size or min(collector.shape) < 3:
        raise ModelError(f"npn fit needs 3 temperatures and 3 currents or more in matching arrays, got "
                         f"{celsius.shape}, {collector.shape}, {vbe.shape}")
    if np.any(collector <= 0):
        raise ModelError("npn fit: a collector current is not positive")
    kelvin = celsius[:, None] + KELVIN
    names = ("ln_is", "ea", "xis", "nf", "tnf")

    def residual(values):
        return (unit_vbe(dict(zip(names, values)), kelvin, collector) - vbe).ravel() * 1e3

    fit = least_squares(residual, [math.log(1e-17), 1.1, 3.0, 1.0, 0.0], x_scale=[1, 0.1, 1, 0.01, 1e-4])
    if not fit.success:
        raise ModelError(f"npn fit did not converge: {fit.message}")
    return dict(zip(names, fit.x)), float(np.max(np.abs(fit.fun)))


def unit_beta(parameters, collector, celsius):
    """beta of one unit npn at a collector current, as the model computes it."""
    x = np.log(np.asarray(collector, dtype=float) / 100e-9)
    y = NOMINAL_K / (np.asarray(celsius, dtype=float) + KELVIN) - 1
    return np.exp(parameters["beta_0"] + parameters["beta_current"] * x + parameters["beta_current2"] * x * x
                  + parameters["beta_temperature"] * y + parameters["beta_cross"] * x * y)


def fit_beta(celsius, collector, beta):
    """ln beta = b0 + b1 x + b2 x^2 + b3 y + b4 x y, x = ln(ic / 100 nA), y = 300.15 K / t - 1."""
    celsius, collector, beta = (np.asarray(array, dtype=float) for array in (celsius, collector, beta))
    _finite("beta fit", celsius, collector, beta)
    if np.any(beta <= 0) or np.any(collector <= 0):
        raise ModelError("beta fit: a beta or a current is not positive")
    x = np.log(collector / 100e-9)
    y = np.broadcast_to((NOMINAL_K / (celsius[:, None] + KELVIN) - 1), x.shape)
    matrix = np.column_stack([np.ones(x.size), x.ravel(), x.ravel() ** 2, y.ravel(), (x * y).ravel()])
    values = np.linalg.lstsq(matrix, np.log(beta).ravel(), rcond=None)[0]
    found = dict(zip(("beta_0", "beta_current", "beta_current2", "beta_temperature", "beta_cross"), values))
    error = float(np.max(np.abs(unit_beta(found, collector, celsius[:, None]) / beta - 1)))
    return found, error


def fit_polynomial(celsius, values, degree, name):
    """Coefficients in t - 27 C, lowest first, and the largest relative error of the fit."""
    celsius, values = np.asarray(celsius, dtype=float), np.asarray(values, dtype=float)
    _finite(name, celsius, values)
    if celsius.shape != values.shape or celsius.size <= degree:
        raise ModelError(f"{name}: {values.size} values over {celsius.size} temperatures cannot take a degree "
                         f"{degree} fit")
    coefficients = np.polynomial.polynomial.polyfit(celsius + KELVIN - NOMINAL_K, values, degree)
    fitted = np.polynomial.polynomial.polyval(celsius + KELVIN - NOMINAL_K, coefficients)
    scale = np.max(np.abs(values))
    if scale == 0:
        raise ModelError(f"{name}: every value is zero")
    return coefficients, float(np.max(np.abs(fitted - values)) / scale)


LEAKAGE_KELVIN = 12.0
HOT_KELVIN = 398.15


def fit_share(celsius, values, name):
    """A mirror ratio: cubic in t - 27 C plus a leakage term growing e-fold every LEAKAGE_KELVIN up to 125 C."""
    celsius, values = np.asarray(celsius, dtype=float), np.asarray(values, dtype=float)
    _finite(name, celsius, values)
    if celsius.shape != values.shape or celsius.size < 6:
        raise ModelError(f"{name}: {values.size} values over {celsius.size} temperatures are too few for a ratio")
    kelvin = celsius + KELVIN
    delta = kelvin - NOMINAL_K
    matrix = np.column_stack([np.ones(delta.size), delta, delta ** 2, delta ** 3,
                              np.exp((kelvin - HOT_KELVIN) / LEAKAGE_KELVIN)])
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    scale = np.max(np.abs(values))
    if scale == 0:
        raise ModelError(f"{name}: every value is zero")
    keys = [f"{name}_{index}" for index in range(4)] + [f"{name}_hot"]
    return dict(zip(keys, coefficients)), float(np.max(np.abs(matrix @ coefficients - values)) / scale)


def fit_resistor(celsius, resistance, name):
    if np.any(np.asarray(resistance, dtype=float) <= 0):
        raise ModelError(f"{name}: a resistance is not positive")
    coefficients, error = fit_polynomial(celsius, resistance, 2, name)
    value = coefficients[0]
    return {name: value, f"{name}_tc1": coefficients[1] / value, f"{name}_tc2": coefficients[2] / value}, error


def fit_gain(celsius, delta_vbe):
    """delta vbe of the core over vt ln 8, linear in t - 27 C."""
    celsius, delta_vbe = np.asarray(celsius, dtype=float), np.asarray(delta_vbe, dtype=float)
    _finite("core gain", celsius, delta_vbe)
    gain = delta_vbe / (thermal_voltage(celsius + KELVIN) * math.log(8))
    if np.any(gain < 0.9) or np.any(gain > 1.2):
        raise ModelError(f"core delta vbe gives {gain.min():.4f} to {gain.max():.4f} times vt ln 8, not a core run")
    coefficients, error = fit_polynomial(celsius, gain, 1, "core gain")
    return {"gain": coefficients[0], "gain_tc": coefficients[1]}, error


def fit_gmid(celsius, gm, current, name):
    """gm/id = a (300.15 K / t) + b."""
    celsius, gm, current = (np.asarray(array, dtype=float) for array in (celsius, gm, current))
    _finite(name, celsius, gm, current)
    if np.any(current <= 0) or np.any(gm <= 0):
        raise ModelError(f"{name}: gm or current is not positive")
    ratio = gm / current
    matrix = np.column_stack([NOMINAL_K / (celsius + KELVIN), np.ones(celsius.size)])
    values = np.linalg.lstsq(matrix, ratio, rcond=None)[0]
    return {f"gmid_{name}_a": values[0], f"gmid_{name}_b": values[1]}, float(np.max(np.abs(matrix @ values / ratio - 1)))


def code_segments(code):
    """Which ladder segments are in at a code: bits 0 to 3 when high, bit 4 when low."""
    word = code & 31
    bits = [(word >> bit) & 1 for bit in range(5)]
    return bits[:4] + [1 - bits[4]]


def fit_ladder(codes, resistance):
    """The ladder's resistance with every segment shorted, and what each segment adds, from every code.

    A segment's own resistance and its switch's are not separable from the ladder's ends, only their
    difference and the sum of the switches."""
    codes = list(codes)
    resistance = np.asarray(resistance, dtype=float)
    _finite("ladder", resistance)
    if sorted(codes) != list(range(design.CODE_MIN, design.CODE_MAX + 1)) or resistance.size != len(codes):
        raise ModelError(f"ladder fit needs every code from {design.CODE_MIN} to {design.CODE_MAX} once")
    matrix = np.array([[1] + code_segments(code) for code in codes], dtype=float)
    values, *_ = np.linalg.lstsq(matrix, resistance, rcond=None)
    error = float(np.max(np.abs(matrix @ values - resistance)))
    if np.any(values[1:] <= 0) or values[0] < 0:
        raise ModelError(f"ladder fit gives a resistance that is not positive: {values}")
    names = ["shorted"] + [f"segment{bit}" for bit in range(5)]
    return dict(zip(names, values)), error


def card(parameters, name="hemcurve_card"):
    """The .model line of the compiled model."""
    parameters = {"leakage_kelvin": LEAKAGE_KELVIN, **parameters}
    return f".model {name} hemcurve_model\n" + "\n".join(f"+ {key}={value:.10g}" for key, value in
                                                       sorted(parameters.items()))


def draw_samples(sigma, areas, unit_areas, count=SAMPLES, seed=SAMPLE_SEED):
    """Instance parameters of mismatch samples: unit npn areas, mirror threshold offsets, resistor errors.

    sigma holds the kit's sigma of one unit npn's area, of the threshold of one pmos and one nmos unit
    (of gate area unit_areas), and of each resistor piece and ladder unit, from the model's own sample run."""
    for key in ("npn", "pmos", "nmos", "segment", *(piece for piece, _ in RESISTOR_PIECES.values())):
        if key not in sigma or not np.isfinite(sigma[key]) or sigma[key] < 0:
            raise ModelError(f"no usable sigma for {key}")
    generator = np.random.default_rng(seed)
    samples = {}
    for group, units in GROUPS.items():
        samples[f"area_{group}"] = generator.normal(1.0, sigma["npn"], (count, units)).mean(axis=1)
    for device, (_, _, kind) in MIRRORS.items():
        if not areas.get(device, 0) > 0:
            raise ModelError(f"no gate area for {device}")
        samples[f"vt_{device}"] = generator.normal(0.0, sigma[kind] * math.sqrt(unit_areas[kind] / areas[device]),
                                                   count)
    for resistor, (piece, pieces) in RESISTOR_PIECES.items():
        samples[f"error_{resistor}"] = generator.normal(0.0, sigma[piece] / math.sqrt(pieces), count)
    for bit, units in enumerate(SEGMENT_UNITS):
        samples[f"error_segment{bit}"] = generator.normal(0.0, sigma["segment"] / math.sqrt(units), count)
    if min(np.min(samples[f"area_{group}"]) for group in GROUPS) <= 0:
        raise ModelError("a sample draws an npn area that is not positive")
    return samples


def judge(reading, vbg_27, temperature, vbg, codes):
    """Trim yield: each sample trimmed from its 27 C reading, within 0.25 % at 27 C and 30 ppm/C over temperature.

    vbg holds one row per sample over temperature; a sample whose code is None was out of the trim's reach
    and fails."""
    from hemcurve import measure

    if not len(reading) == len(vbg_27) == len(vbg) == len(codes) or len(reading) == 0:
        raise ModelError("trim yield needs one reading, one trimmed value, one curve and one code a sample")
    passed = 0
    worst_residual = worst_drift = 0.0
    for index, code in enumerate(codes):
        if code is None:
            continue
        residual = abs(measure.residual_pct(vbg_27[index]))
        drift = measure.box_drift_ppm(temperature, vbg[index])
        worst_residual = max(worst_residual, residual)
        worst_drift = max(worst_drift, drift)
        passed += residual <= YIELD_RESIDUAL_PCT and drift <= YIELD_DRIFT_PPM
    return 100.0 * passed / len(reading), worst_residual, worst_drift


def _deck(name, parameters, instances, grid, compiled=None):
    compiled = COMPILED if compiled is None else compiled
    lines = [f"hemcurve model, {name}", ".control", f"pre_osdi {compiled}", ".endc", card(parameters)]
    for index, values in enumerate(instances):
        lines.append(f"n{index} v{index} vref{index} 0 hemcurve_card " + " ".join(
            f"{key}={value}" if key == "code" else f"{key}={value:.9g}" for key, value in values.items()))
    lines += [".control", "set num_threads=1", f"option temp={TRIM_CELSIUS}", "op", f"write {name}_op.raw",
              f"dc temp {grid[0]:g} {grid[-1]:g} {grid[1] - grid[0]:g}", f"write {name}_sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TRIM_CELSIUS = 27


def _columns(folder, raw, node, count):
    from hemcurve import simulate

    names, table = simulate.read_raw(folder / raw)
    index = {label.lower(): column for column, label in enumerate(names)}
    try:
        found = table[:, [index[f"v({node}{instance})"] for instance in range(count)]].T
    except KeyError as missing:
        raise ModelError(f"{raw} has no {missing}") from None
    if not np.all(np.isfinite(found)):
        raise ModelError(f"{raw} holds a value that is not finite")
    return found


def simulate_instances(corner, name, parameters, instances, grid):
    """vbg of each instance at 27 C and over the grid."""
    from hemcurve import simulate

    simulate.run(corner, name, _deck(name, parameters, instances, grid))
    _, table = simulate.read_raw(corner.folder / f"{name}_sweep.raw")
    temperature = table[:, 0].real
    if temperature.size != len(grid) or np.max(np.abs(temperature - grid)) > 1e-6:
        raise ModelError(f"the model's sweep does not run over {grid[0]} to {grid[-1]} C")
    count = len(instances)
    return (_columns(corner.folder, f"{name}_op.raw", "v", count)[:, 0],
            _columns(corner.folder, f"{name}_sweep.raw", "v", count))


def run_nominal(corner, parameters, codes, grid):
    """vbg and vref of the model without mismatch over temperature at each code."""
    _, vbg = simulate_instances(corner, "model_nominal", parameters, [{"code": int(code)} for code in codes], grid)
    vref = _columns(corner.folder, "model_nominal_sweep.raw", "vref", len(codes))
    return vbg, vref


def trim_yield(corner, parameters, samples, grid):
    """Each sample read at code 0 and 27 C, trimmed by the product's procedure, then swept at its code."""
    from hemcurve import trim

    names = sorted(samples)
    count = len(samples[names[0]])
    instances = [{"code": 0, **{name: samples[name][index] for name in names}} for index in range(count)]
    reading, _ = simulate_instances(corner, "model_samples_untrimmed", parameters, instances, grid)

    codes = []
    for value in reading:
        try:
            codes.append(trim.trim_code(float(value)))
        except trim.TrimRangeError:
            codes.append(None)
    for instance, code in zip(instances, codes):
        instance["code"] = 0 if code is None else code
    vbg_27, vbg = simulate_instances(corner, "model_samples_trimmed", parameters, instances, grid)
    yield_pct, worst_residual, worst_drift = judge(reading, vbg_27, grid, vbg, codes)
    return {"yield_pct": yield_pct, "worst_residual_pct": worst_residual, "worst_drift_ppm": worst_drift,
            "untrimmed_sigma": float(np.std(reading, ddof=1)), "slope": np.polyfit(grid, vbg.T, 1)[0],
            "out_of_reach_pct": 100.0 * sum(code is None for code in codes) / count}
