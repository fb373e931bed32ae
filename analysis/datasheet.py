import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from hemcurve import blocks, simulate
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


class DatasheetError(RuntimeError):
    pass


def run_folder(runs, name, bench, corner):
    folder = Path(runs) / name / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise DatasheetError(f"no run of {bench} at {corner} in {folder}")
    return folder


def printed(folder, names):
    return parse_log((folder / "command.log").read_text(), names)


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


def startup_wave(folder):
    """Time, vbg, the current drawn from vdda and vref of the start-up transient."""
    (time, vbg), (time_current, current), (time_vref, vref) = read_wrdata(folder / "startup.data", vectors=3)
    for other in (time_current, time_vref):
        if other.size != time.size or np.any(other != time):
            raise DatasheetError(f"{folder}/startup.data: vbg, i(vdda) and vref on different time points")
    return time, vbg, -current, vref


def settling_time(time, wave, fraction=0.01):
    """The last time the wave is outside the fraction of its final value."""
    outside = np.abs(wave - wave[-1]) > fraction * abs(wave[-1])
    return time[outside][-1] if outside.any() else time[0]


def supply_rejection(folder):
    """Frequency and the rejection of vbg and of vref, both from one AC run."""
    (frequency, vbg_gain), (frequency_vref, vref_gain) = read_wrdata(folder / "psrr.data", vectors=2)
    if frequency.size != frequency_vref.size or np.any(frequency != frequency_vref):
        raise DatasheetError(f"{folder}/psrr.data: vbg and vref on different frequencies")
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


def main(runs):
    fig, axes = figure()
    for corner in CORNERS:
        folder = run_folder(runs, "drift", "drift", corner)
        temperature, vbg, vref = drift_curve(folder)
        found = printed(folder, ["vbg_untrimmed_v", "trim_code", "drift_ppm", "box_mv", "vref_drift_ppm",
                                 "vref_box_mv"])
        axes.plot(temperature, vbg * 1e3, label=f"{corner}, code {found['trim_code']:+.0f}")
        print(f"drift {corner}: untrimmed {found['vbg_untrimmed_v']:.6f} V, code {found['trim_code']:+.0f}, "
              f"box {found['box_mv']:.3f} mV, {found['drift_ppm']:.2f} ppm/C, {temperature.size} points, "
              f"vref {vref.min():.5f} to {vref.max():.5f} V, box {found['vref_box_mv']:.3f} mV, "
              f"{found['vref_drift_ppm']:.2f} ppm/C")
    axes.set(xlabel="temperature (C)", ylabel="VBG (mV)", xlim=(-40, 125))
    axes.legend(fontsize=8)
    save(fig, "vbg_temperature.png", "VBG against temperature after trim at 27 C")

    fig = Figure(figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner, colour in zip(("typical", "slow_cold"), ("C0", "C1")):
        folder = run_folder(runs, "startup", "startup", corner)
        time, vbg, current, vref = startup_wave(folder)
        shown = time <= STARTUP_WINDOW
        top.plot(time[shown] * 1e6, vbg[shown], color=colour, label=f"vbg, {corner}")
        top.plot(time[shown] * 1e6, vref[shown], color=colour, linestyle="--", label=f"vref, {corner}")
        bottom.plot(time[shown] * 1e6, current[shown] * 1e6, color=colour, label=corner)
        peak = int(np.argmax(current[shown]))
        above = time[shown][current[shown] > CURRENT_MARK]
        late = int(np.argmax(np.where(shown & (time > RAMP), current, -np.inf)))
        released = time[vref < RELEASE_FRACTION * vref[-1]][-1]
        settled = np.searchsorted(time, 50e-6 + RAMP)
        idd = printed(folder, ["idd_ua"])["idd_ua"]
        print(f"startup {corner}: peak supply current {current[peak] * 1e6:.1f} uA at {time[peak] * 1e6:.2f} us, "
              f"above {CURRENT_MARK * 1e6:g} uA from {above[0] * 1e6:.2f} to {above[-1] * 1e6:.2f} us, "
              f"after the ramp up to {current[late] * 1e6:.1f} uA at {time[late] * 1e6:.2f} us, "
              f"vref under {RELEASE_FRACTION:.0%} of its final value until {released * 1e6:.2f} us, "
              f"settled {idd:.2f} uA, vbg {vbg[settled]:.5f} V and vref "
              f"{vref[settled]:.5f} V at 60 us, within 1 % from {settling_time(time, vbg) * 1e6:.1f} us (vbg) "
              f"and {settling_time(time, vref) * 1e6:.1f} us (vref)")
    for axes, label in ((top, "output (V)"), (bottom, "vdda current (uA)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
        axes.axvline(RAMP * 1e6, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlabel("time from the start of the 10 us vdda ramp (us)")
    top.legend(fontsize=7, ncol=2)
    save(fig, "startup.png", "start-up from a 10 us vdda ramp")

    typical = run_folder(runs, "typical", "psrr", "typical")
    line = {3.3: printed(typical, ["vbg_op_v"])["vbg_op_v"]}
    for vdd in (2.7, 3.6):
        try:
            line[vdd] = printed(run_folder(runs, "line", "psrr", f"typical_vdd_{vdd:g}"), ["vbg_op_v"])["vbg_op_v"]
        except (DatasheetError, ReadingError) as error:
            print(f"line: not measured at {vdd:g} V ({error})")
    spread = max(line.values()) - min(line.values())
    span = max(line) - min(line)
    print("line: " + ", ".join(f"vbg {line[vdd]:.6f} V at {vdd:g} V" for vdd in sorted(line)) +
          f", spread {spread * 1e6:.0f} uV, {spread / span * 1e3:.3f} mV/V over {min(line):g} to {max(line):g} V")

    frequency, *rejections = supply_rejection(typical)
    fig, axes = figure()
    for node, rejection in zip(OUTPUTS, rejections):
        axes.semilogx(frequency, rejection, label=node)
        spots = ", ".join(f"{np.interp(np.log10(at), np.log10(frequency), rejection):.1f} dB at {at:g} Hz"
                          for at in (10, 1e3, 10e3, 100e3))
        least = int(np.argmin(rejection))
        print(f"supply rejection of {node}: {spots}, least {rejection[least]:.1f} dB at {frequency[least]:.3g} Hz")
    axes.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)")
    axes.legend(fontsize=8)
    save(fig, "supply_rejection.png", "supply rejection of vbg and vref")

    folder = run_folder(runs, "noise", "noise", "typical")
    fig, axes = figure()
    for node in OUTPUTS:
        frequency, density = noise_spectrum(folder, node)
        axes.loglog(frequency, density * 1e9, label=node)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    axes.legend(fontsize=8)
    save(fig, "noise_density.png", "output noise density of vbg and vref")

    folder = run_folder(runs, "typical", "trim", "typical")
    codes, vbg, reading = trim_curve(folder)
    found = printed(folder, ["trim_code", "lsb_mv", "step_pct"])
    fig, axes = figure()
    axes.plot(codes, vbg, marker=".", linewidth=0.8)
    axes.plot([found["trim_code"]], [vbg[list(codes).index(int(found["trim_code"]))]], marker="o", fillstyle="none",
              color="black", linestyle="none", label=f"code {found['trim_code']:+.0f} from the reading")
    axes.set(xlabel="trim code", ylabel="VBG (V)")
    axes.legend(fontsize=8)
    print(f"trim typical: reading {reading:.6f} V, code {found['trim_code']:+.0f}, codes {vbg[0]:.5f} to "
          f"{vbg[-1]:.5f} V, lsb {found['lsb_mv']:.4f} mV")
    save(fig, "trim_codes.png", "VBG against trim code at 27 C")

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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet.py RUNS")
    try:
        main(sys.argv[1])
    except (DatasheetError, ReadingError, WrdataError, simulate.SimulationError, OSError) as error:
        sys.exit(f"datasheet: {error}")
