import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from hemcurve import blocks, measure, simulate
from hemcurve.design import CODE_MAX, CODE_MIN
from hemcurve.reading import ReadingError, WrdataError, parse_log, read_log, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ("typical", "slow_cold", "fast_hot")
OUTPUTS = ("vbg", "vref")
SIZE = (5.0, 3.2)
DPI = 100
RAMP = 10e-6
STARTUP_WINDOW = 60e-6
CURRENT_MARK = 20e-6
RELEASE_FRACTION = 0.1
SUPPLIES = (2.7, 3.3, 3.6)
NOMINAL_SUPPLY = 3.3

# vref's loads as the benches name them, (uA into vss, pF)
NO_LOAD = "load0_cap50"
FULL_LOAD = "load10_cap50"
LOADS = ((0, 50), (0, 10), (10, 10), (10, 50))
# the system deck takes vref's load as a resistor and a capacitor
SYSTEM_LOADS = {"load0_cap10": ("1t", "10p"), "load0_cap50": ("1t", "50p"), "load10_cap10": ("60k", "10p"),
                "load10_cap50": ("60k", "50p")}

# the line bench's edges, from the start of the first
LINE_FIRST_EDGE = 100e-6
LINE_LEVEL = 60e-6
LINE_SHOWN = (-10e-6, 2 * LINE_LEVEL)
CODE_LOAD_SHOWN = (-10e-6, 80e-6)

# figures printed by each bench of the corner runs, for the datasheet's tables
FIGURES = {
    "startup": ["error_pct", "vce_max_v", "idd_ua", "vref_final", "vref_error_pct", "vref_overshoot_pct",
                *(f"vref_error_pct_{name}" for name in SYSTEM_LOADS), *(f"vref_overshoot_pct_{name}" for name in SYSTEM_LOADS)],
    "psrr": ["vbg_op_v", "psrr_dc_db", "psrr_1hz_db", "vref_psrr_dc_db", "vref_psrr_10k_db", "vref_psrr_min_db",
             "vref_psrr_min_hz"],
    "line": ["vbg_step_peak_pct", "vbg_step_error_pct", "vref_step_peak_pct", "vref_step_error_pct",
             "vref_level_change_pct"],
    "buffer": ["pm_deg", "unity_khz", "gm_db", "first_stage_db", "load_regulation_mv", "offset_mv", "vref_op_v"],
    "headroom": ["margin_mv", "vce_q2_v"],
}


class DatasheetError(RuntimeError):
    pass


def run_folder(runs, name, bench, point, log="command.log"):
    folder = Path(runs) / name / "spec" / bench / point
    if not (folder / log).is_file():
        raise DatasheetError(f"no run of {bench} at {point} in {folder}")
    return folder


def printed(folder, names, log="command.log"):
    return parse_log((folder / log).read_text(), names)


def system_point(corner, case):
    """The folder name that signoff gives the system deck at one of vref's loads."""
    load, capacitance = SYSTEM_LOADS[case]
    return f"{corner}_vref_cap_{capacitance}_vref_load_{load}"


def walk_half(path):
    (temperature, vbg), (temperature_vref, vref) = read_wrdata(path, vectors=2)
    if np.any(temperature != temperature_vref):
        raise DatasheetError(f"{path}: vbg and vref on different temperatures")
    return temperature, vbg, vref


def drift_curve(folder):
    """vbg and vref over temperature after trim, from the dc walk's data files or the power-up decks."""
    sweep = re.search(r"^sweep: (.+)$", (folder / "command.log").read_text(), re.M)
    if sweep is None:
        raise DatasheetError(f"{folder}: the drift bench printed no sweep method")
    if sweep[1].startswith("dc walk"):
        hot, cold = walk_half(folder / "hot.data"), walk_half(folder / "cold.data")
        return tuple(np.concatenate([cold_part[::-1], hot_part[1:]]) for hot_part, cold_part in zip(hot, cold))
    decks = sorted(folder.glob("drift_powered_*.sp"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not decks:
        raise DatasheetError(f"{folder}: neither dc walk data nor power-up decks")
    temperatures, vbg, vref = [], [], []
    for deck in decks:
        found = re.search(r"^option temp=(\S+)$", deck.read_text(), re.M)
        if found is None:
            raise DatasheetError(f"{deck} sets no temperature")
        temperatures.append(float(found[1]))
        settled = read_log(deck.with_suffix(".log"), ["vbg_settled", "vref_settled"])
        vbg.append(settled["vbg_settled"])
        vref.append(settled["vref_settled"])
    return np.array(temperatures), np.array(vbg), np.array(vref)


def trim_curve(folder):
    """vbg at every code, in the order the trim bench steps them: the reading at code 0, then -16 to 15."""
    codes = list(range(CODE_MIN, CODE_MAX + 1))
    found = read_log(folder / "trim_codes.log", [f"vbg_{index}" for index in range(len(codes) + 1)])
    return np.array(codes), np.array([found[f"vbg_{index + 1}"] for index in range(len(codes))]), found["vbg_0"]


def same_time(path, pairs):
    """The common x axis of wrdata vectors and the vectors themselves; vectors on different points raise."""
    axis = pairs[0][0]
    for other, _ in pairs[1:]:
        if other.size != axis.size or np.any(other != axis):
            raise DatasheetError(f"{path}: vectors on different time points")
    return axis, [values for _, values in pairs]


def startup_wave(folder, name="startup"):
    """Time, vbg, the current drawn from vdda and vref of a start-up transient."""
    path = folder / f"{name}.data"
    time, (vbg, current, vref) = same_time(path, read_wrdata(path, vectors=3))
    return time, vbg, -current, vref


def line_wave(folder, case):
    """Time, vbg and vref of the line bench at one of vref's loads."""
    path = folder / f"line_{case}.data"
    time, (vbg, vref) = same_time(path, read_wrdata(path, vectors=2))
    return time, vbg, vref


def code_load_wave(folder):
    """Time from the second code load, vbg and vref of the system deck, with the deck's error figure for that load.

    The second load, code 0 over code -1, is the ladder's carry, which lifts vbg, so that only the
    follower's sink brings vref back down."""
    found = printed(folder, ["second_load_at", "vref_code_second_pct"], log="run.log")
    path = folder / "system.data"
    time, (vbg, vref) = same_time(path, read_wrdata(path, vectors=2))
    if not time[0] < found["second_load_at"] < time[-1]:
        raise DatasheetError(f"{path}: the code load at {found['second_load_at']:g} s lies outside the run")
    return time - found["second_load_at"], vbg, vref, found["vref_code_second_pct"]


def settling_time(time, wave, fraction=0.01):
    """The last time the wave is outside the fraction of its final value."""
    outside = np.abs(wave - wave[-1]) > fraction * abs(wave[-1])
    return time[outside][-1] if outside.any() else time[0]


def deviation_pct(time, wave, at):
    """The wave in % of its value at one time, less 100."""
    reference = measure.value_at(time, wave, at)
    if reference == 0:
        raise DatasheetError(f"the wave is zero at {at:g} s")
    return (wave / reference - 1) * 100


def line_regulation(values):
    """Change from the lowest to the highest supply, and that change per volt, from values by supply."""
    if len(values) < 2:
        raise DatasheetError(f"line regulation needs two supplies or more, got {sorted(values)}")
    low, high = min(values), max(values)
    change = values[high] - values[low]
    return change, change / (high - low)


def supply_rejection(folder, case=None):
    """Frequency and the rejection of vbg and of vref, both from one AC run, at one of vref's loads if named."""
    path = folder / ("psrr.data" if case is None else f"psrr_{case}.data")
    (frequency, vbg_gain), (frequency_vref, vref_gain) = read_wrdata(path, vectors=2)
    if frequency.size != frequency_vref.size or np.any(frequency != frequency_vref):
        raise DatasheetError(f"{path}: vbg and vref on different frequencies")
    return frequency, -vbg_gain, -vref_gain


def noise_spectrum(folder, node):
    pieces = []
    for path in (f"noise_{node}_low.raw", f"noise_{node}_high.raw"):
        names, table = simulate.read_raw(folder / path)
        names = [name[2:-1] if name.startswith("v(") else name for name in names]
        if names[0] != "frequency" or "onoise_spectrum" not in names:
            raise DatasheetError(f"{folder / path} is not a noise spectrum")
        pieces.append((table[:, 0].real, table[:, names.index("onoise_spectrum")].real))
    (low_f, low_d), (high_f, high_d) = pieces
    if not np.isclose(low_f[-1], high_f[0]):
        raise DatasheetError("the two noise bands do not meet")
    return np.concatenate([low_f, high_f[1:]]), np.concatenate([low_d, high_d[1:]])


def figure():
    fig = Figure(figsize=SIZE, dpi=DPI)
    axes = fig.subplots()
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name, title):
    fig.tight_layout()
    path = DOC / name
    fig.savefig(path, dpi=DPI, metadata={"Title": title, "Description": "drawn by analysis/datasheet.py",
                                         "Software": None})
    print(f"wrote {path.relative_to(ROOT)}")


def spot_text(frequency, rejection, spots=(1, 10, 1e3, 10e3, 100e3)):
    return ", ".join(f"{measure.value_at_frequency(frequency, rejection, at):.1f} dB at {at:g} Hz" for at in spots)


def print_figures(runs):
    for bench, names in FIGURES.items():
        for corner in CORNERS:
            found = printed(run_folder(runs, "corners", bench, corner), names)
            print(f"{bench} {corner}: " + ", ".join(f"{name} {found[name]:g}" for name in names))
    for corner in CORNERS:
        found = printed(run_folder(runs, "corners", "system", corner, "run.log"), ["vbg_v", "vref_v", "clear_ok"],
                        log="run.log")
        for case in SYSTEM_LOADS:
            folder = run_folder(runs, "corners", "system", system_point(corner, case), "run.log")
            found[f"vref_code_error_pct_{case}"] = printed(folder, ["vref_code_error_pct"], log="run.log")[
                "vref_code_error_pct"]
        print(f"system {corner}: " + ", ".join(f"{name} {value:g}" for name, value in found.items()))


def draw_drift(runs):
    fig, axes = figure()
    for corner in CORNERS:
        folder = run_folder(runs, "drift", "drift", corner)
        temperature, vbg, vref = drift_curve(folder)
        found = printed(folder, ["vbg_untrimmed_v", "trim_code", "drift_ppm", "box_mv", "vref_drift_ppm",
                                 "vref_box_mv", "vref_27_v"])
        axes.plot(temperature, vbg * 1e3, label=f"{corner}, code {found['trim_code']:+.0f}")
        print(f"drift {corner}: untrimmed {found['vbg_untrimmed_v']:.6f} V, code {found['trim_code']:+.0f}, "
              f"box {found['box_mv']:.3f} mV, {found['drift_ppm']:.2f} ppm/C, {temperature.size} points, "
              f"vref {vref.min():.5f} to {vref.max():.5f} V, {found['vref_27_v']:.5f} V at 27 C, "
              f"box {found['vref_box_mv']:.3f} mV, {found['vref_drift_ppm']:.2f} ppm/C")
    axes.set(xlabel="temperature (C)", ylabel="VBG (mV)", xlim=(-40, 125))
    axes.legend(fontsize=8)
    save(fig, "vbg_temperature.png", "VBG against temperature after trim at 27 C")


def draw_startup(runs):
    fig = Figure(figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner, colour in zip(("typical", "slow_cold"), ("C0", "C1")):
        folder = run_folder(runs, "corners", "startup", corner)
        for name, case, style in (("startup", NO_LOAD, "--"), (f"startup_{FULL_LOAD}", FULL_LOAD, ":")):
            time, vbg, current, vref = startup_wave(folder, name)
            shown = time <= STARTUP_WINDOW
            if case == NO_LOAD:
                top.plot(time[shown] * 1e6, vbg[shown], color=colour, label=f"vbg, {corner}")
                bottom.plot(time[shown] * 1e6, current[shown] * 1e6, color=colour, label=corner)
            label = "no load" if case == NO_LOAD else "10 uA"
            top.plot(time[shown] * 1e6, vref[shown], color=colour, linestyle=style, label=f"vref {label}, {corner}")
            released = time[vref < RELEASE_FRACTION * vref[-1]][-1]
            settled = np.searchsorted(time, 50e-6 + RAMP)
            line = (f"startup {corner}, {case}: vbg {vbg[settled]:.5f} V and vref {vref[settled]:.5f} V at 60 us, "
                    f"vref under {RELEASE_FRACTION:.0%} of its final value until {released * 1e6:.2f} us, within 1 % "
                    f"from {settling_time(time, vbg) * 1e6:.1f} us (vbg) and {settling_time(time, vref) * 1e6:.1f} us "
                    f"(vref), peak vref {(vref.max() / vref[-1] - 1) * 100:+.4f} % of its final value")
            if case == NO_LOAD:
                peak = int(np.argmax(current[shown]))
                above = time[shown][current[shown] > CURRENT_MARK]
                late = int(np.argmax(np.where(shown & (time > RAMP), current, -np.inf)))
                idd = printed(folder, ["idd_ua"])["idd_ua"]
                line += (f", peak supply current {current[peak] * 1e6:.1f} uA at {time[peak] * 1e6:.2f} us, above "
                         f"{CURRENT_MARK * 1e6:g} uA from {above[0] * 1e6:.2f} to {above[-1] * 1e6:.2f} us, after the "
                         f"ramp up to {current[late] * 1e6:.1f} uA at {time[late] * 1e6:.2f} us, settled {idd:.2f} uA")
            print(line)
    for axes, label in ((top, "output (V)"), (bottom, "vdda current, no load (uA)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
        axes.axvline(RAMP * 1e6, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlabel("time from the start of the 10 us vdda ramp (us)")
    top.legend(fontsize=6, ncol=2)
    save(fig, "startup.png", "start-up from a 10 us vdda ramp")


def draw_supply_rejection(runs):
    folder = run_folder(runs, "corners", "psrr", "typical")
    fig, axes = figure()
    frequency, vbg, _ = supply_rejection(folder, NO_LOAD)
    axes.semilogx(frequency, vbg, color="black", label="vbg")
    print(f"supply rejection of vbg: {spot_text(frequency, vbg)}, "
          "least {:.1f} dB at {:.3g} Hz".format(*measure.band_minimum(frequency, vbg, frequency[0], frequency[-1])))
    for load in LOADS:
        case = simulate.load_case(*load)
        frequency, _, vref = supply_rejection(folder, case)
        axes.semilogx(frequency, vref, label=f"vref, {load[0]} uA, {load[1]} pF")
        least, where = measure.band_minimum(frequency, vref, frequency[0], frequency[-1])
        print(f"supply rejection of vref, {case}: {spot_text(frequency, vref)}, least {least:.1f} dB at {where:.3g} Hz")
    axes.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)")
    axes.legend(fontsize=7)
    save(fig, "supply_rejection.png", "supply rejection of vbg and vref")


def print_supplies(runs):
    names = ["vbg_op_v", "psrr_dc_db", "psrr_1hz_db", "psrr_1k_db", "psrr_100k_db", "vref_psrr_dc_db",
             "vref_psrr_10k_db", "vref_psrr_min_db", "vref_psrr_min_hz",
             *(f"vref_op_{simulate.load_case(*load)}_v" for load in LOADS)]
    found = {}
    for vdd in SUPPLIES:
        folder = (run_folder(runs, "corners", "psrr", "typical") if vdd == NOMINAL_SUPPLY else
                  run_folder(runs, "supply", "psrr", f"typical_vdd_{vdd:g}"))
        found[vdd] = printed(folder, names)
        print(f"psrr at {vdd:g} V: " + ", ".join(f"{name} {found[vdd][name]:.7g}" for name in names))
    for node in ["vbg_op_v", *(f"vref_op_{simulate.load_case(*load)}_v" for load in LOADS)]:
        change, per_volt = line_regulation({vdd: values[node] for vdd, values in found.items()})
        print(f"line regulation of {node}: {change * 1e6:+.1f} uV from {min(SUPPLIES):g} to {max(SUPPLIES):g} V, "
              f"{per_volt * 1e3:+.4f} mV/V")


def draw_line(runs):
    fig = Figure(figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner, colour in zip(("typical", "slow_cold"), ("C0", "C1")):
        folder = run_folder(runs, "corners", "line", corner)
        for case, style in ((NO_LOAD, "-"), (FULL_LOAD, ":")):
            time, vbg, vref = line_wave(folder, case)
            shown = (time >= LINE_FIRST_EDGE + LINE_SHOWN[0]) & (time <= LINE_FIRST_EDGE + LINE_SHOWN[1])
            start = LINE_FIRST_EDGE - 1e-6
            label = "no load" if case == NO_LOAD else "10 uA"
            if case == NO_LOAD:
                top.plot((time[shown] - LINE_FIRST_EDGE) * 1e6, deviation_pct(time, vbg, start)[shown], color=colour,
                         label=f"vbg, {corner}")
            bottom.plot((time[shown] - LINE_FIRST_EDGE) * 1e6, deviation_pct(time, vref, start)[shown], color=colour,
                        linestyle=style, label=f"vref {label}, {corner}")
            for node, wave in (("vbg", vbg), ("vref", vref)):
                change = deviation_pct(time, wave, start)
                print(f"line {corner}, {case}, {node}: {change[shown].max():+.3f} to {change[shown].min():+.3f} % "
                      f"of its value before the first edge")
        found = printed(folder, FIGURES["line"])
        print(f"line {corner}: " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()))
    for axes, label in ((top, "vbg change (%)"), (bottom, "vref change (%)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
        axes.legend(fontsize=6, ncol=2)
        for edge in (0, LINE_LEVEL):
            axes.axvline(edge * 1e6, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlabel("time from the 2.7 to 3.6 V vdda edge (us)")
    save(fig, "line_step.png", "vbg and vref through 1 us vdda steps between 2.7 and 3.6 V")


def draw_code_load(runs):
    fig = Figure(figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for index, load in enumerate(LOADS):
        case = simulate.load_case(*load)
        folder = run_folder(runs, "corners", "system", system_point("typical", case), "run.log")
        time, vbg, vref, error = code_load_wave(folder)
        shown = (time >= CODE_LOAD_SHOWN[0]) & (time <= CODE_LOAD_SHOWN[1])
        if index == 0:
            top.plot(time[shown] * 1e6, vbg[shown], color="black")
        bottom.plot(time[shown] * 1e6, vref[shown], label=f"vref, {load[0]} uA, {load[1]} pF")
        after = time >= 0
        print(f"code load typical, {case}: vref {vref[after].min():.5f} to {vref[after].max():.5f} V after the load, "
              f"final {vref[-1]:.6f} V, within 1 % from {settling_time(time[after], vref[after]) * 1e6:.1f} us, "
              f"vbg {vbg[after].min():.4f} to {vbg[after].max():.4f} V, within 1 % from "
              f"{settling_time(time[after], vbg[after]) * 1e6:.1f} us, "
              f"error from 50 us {error:.4f} %")
    for axes, label in ((top, "vbg (V)"), (bottom, "vref (V)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
        axes.axvline(50, color="grey", linewidth=0.8, linestyle="--")
    bottom.legend(fontsize=7)
    bottom.set_xlabel("time from the load of code 0 over code -1 (us)")
    save(fig, "code_load.png", "vbg and vref after the trim code goes from -1 to 0")


def draw_noise(runs):
    folder = run_folder(runs, "noise", "noise", "typical")
    fig, axes = figure()
    for node in OUTPUTS:
        frequency, density = noise_spectrum(folder, node)
        axes.loglog(frequency, density * 1e9, label=node)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    axes.legend(fontsize=8)
    save(fig, "noise_density.png", "output noise density of vbg and vref")


def draw_trim(runs):
    folder = run_folder(runs, "trim", "trim", "typical")
    codes, vbg, reading = trim_curve(folder)
    found = printed(folder, ["trim_code", "lsb_mv", "step_pct"])
    fig, axes = figure()
    axes.plot(codes, vbg, marker=".", linewidth=0.8)
    axes.plot([found["trim_code"]], [vbg[list(codes).index(int(found["trim_code"]))]], marker="o", fillstyle="none",
              color="black", linestyle="none", label=f"code {found['trim_code']:+.0f} from the reading")
    axes.set(xlabel="trim code", ylabel="VBG (V)")
    axes.legend(fontsize=8)
    print(f"trim typical: reading {reading:.6f} V, code {found['trim_code']:+.0f}, codes {vbg[0]:.5f} to "
          f"{vbg[-1]:.5f} V, lsb {found['lsb_mv']:.4f} mV, largest step {found['step_pct']:.4f} %")
    save(fig, "trim_codes.png", "VBG against trim code at 27 C")


def draw_model(runs):
    fig, axes = figure()
    for corner in CORNERS:
        folder = run_folder(runs, "model", "model", corner)
        found = printed(folder, ["second_code", "error_mv"])
        names, curves = simulate.read_raw(folder / "model_nominal_sweep.raw")
        columns = {name.lower(): index for index, name in enumerate(names)}
        if "v(v0)" not in columns or "v(v1)" not in columns:
            raise DatasheetError(f"{folder}: the model's sweep holds no v(v0) and v(v1)")
        temperature = curves[:, 0].real
        for index, (name, label) in enumerate((("circuit_code0", "code 0"),
                                                ("circuit_second_code", f"code {found['second_code']:+.0f}"))):
            circuit = blocks.read_sweep(folder, name)
            if circuit["temperature"].size != temperature.size:
                raise DatasheetError(f"{folder}: the model and {name} are on different grids")
            difference = (curves[:, columns[f"v(v{index})"]].real - circuit["vbg"]) * 1e3
            axes.plot(temperature, difference, linestyle="-" if index == 0 else "--", label=f"{corner}, {label}")
        print(f"model {corner}: largest difference {found['error_mv']:.4f} mV, second code {found['second_code']:+.0f}")
    axes.set(xlabel="temperature (C)", ylabel="model less transistors (mV)", xlim=(-40, 125))
    axes.legend(fontsize=7, ncol=2)
    save(fig, "model_agreement.png", "Verilog-A model against the transistors")


def main(runs):
    print_figures(runs)
    draw_drift(runs)
    draw_startup(runs)
    draw_supply_rejection(runs)
    print_supplies(runs)
    draw_line(runs)
    draw_code_load(runs)
    draw_noise(runs)
    draw_trim(runs)
    draw_model(runs)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet.py RUNS")
    try:
        main(sys.argv[1])
    except (DatasheetError, ReadingError, WrdataError, measure.MeasureError, simulate.SimulationError,
            OSError) as error:
        sys.exit(f"datasheet: {error}")
