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
SIZE = (5.0, 3.2)
DPI = 100
RAMP = 10e-6
STARTUP_WINDOW = 60e-6
CURRENT_MARK = 20e-6


class DatasheetError(RuntimeError):
    pass


def run_folder(runs, name, bench, corner):
    folder = Path(runs) / name / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise DatasheetError(f"no run of {bench} at {corner} in {folder}")
    return folder


def printed(folder, names):
    return parse_log((folder / "command.log").read_text(), names)


def drift_curve(folder):
    """vbg over temperature after trim, from the dc walk's data files or the power-up decks."""
    sweep = re.search(r"^sweep: (.+)$", (folder / "command.log").read_text(), re.M)
    if sweep is None:
        raise DatasheetError(f"{folder}: the drift bench printed no sweep method")
    if sweep[1].startswith("dc walk"):
        [(hot_t, hot_v)] = read_wrdata(folder / "hot.data", vectors=1)
        [(cold_t, cold_v)] = read_wrdata(folder / "cold.data", vectors=1)
        return np.concatenate([cold_t[::-1], hot_t[1:]]), np.concatenate([cold_v[::-1], hot_v[1:]])
    decks = sorted(folder.glob("drift_powered_*.sp"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not decks:
        raise DatasheetError(f"{folder}: neither dc walk data nor power-up decks")
    temperatures, vbg = [], []
    for deck in decks:
        found = re.search(r"^option temp=(\S+)$", deck.read_text(), re.M)
        if found is None:
            raise DatasheetError(f"{deck} sets no temperature")
        temperatures.append(float(found[1]))
        vbg.append(read_log(deck.with_suffix(".log"), ["vbg_0"])["vbg_0"])
    return np.array(temperatures), np.array(vbg)


def trim_curve(folder):
    """vbg at every code, in the order the trim bench steps them: the reading at code 0, then -16 to 15."""
    codes = list(range(CODE_MIN, CODE_MAX + 1))
    found = read_log(folder / "trim_codes.log", [f"vbg_{index}" for index in range(len(codes) + 1)])
    return np.array(codes), np.array([found[f"vbg_{index + 1}"] for index in range(len(codes))]), found["vbg_0"]


def startup_wave(folder):
    (time, vbg), (time_current, current) = read_wrdata(folder / "startup.data", vectors=2)
    if time.size != time_current.size or np.any(time != time_current):
        raise DatasheetError(f"{folder}/startup.data: vbg and i(vdda) on different time points")
    return time, vbg, -current


def supply_rejection(folder):
    [(frequency, gain)] = read_wrdata(folder / "psrr.data", vectors=1)
    return frequency, -gain


def noise_spectrum(folder):
    pieces = []
    for path in ("noise_low.raw", "noise_high.raw"):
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
        temperature, vbg = drift_curve(folder)
        found = printed(folder, ["trim_code", "drift_ppm", "box_mv"])
        axes.plot(temperature, vbg * 1e3, label=f"{corner}, code {found['trim_code']:+.0f}")
        print(f"drift {corner}: code {found['trim_code']:+.0f}, box {found['box_mv']:.3f} mV, "
              f"{found['drift_ppm']:.2f} ppm/C, {temperature.size} points")
    axes.set(xlabel="temperature (C)", ylabel="VBG (mV)", xlim=(-40, 125))
    axes.legend(fontsize=8)
    save(fig, "vbg_temperature.png", "VBG against temperature after trim at 27 C")

    fig = Figure(figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner in ("typical", "slow_cold"):
        time, vbg, current = startup_wave(run_folder(runs, "startup", "startup", corner))
        shown = time <= STARTUP_WINDOW
        top.plot(time[shown] * 1e6, vbg[shown], label=corner)
        bottom.plot(time[shown] * 1e6, current[shown] * 1e6, label=corner)
        ramp = time <= RAMP * 1.2
        peak = int(np.argmax(current[ramp]))
        above = time[ramp][current[ramp] > CURRENT_MARK]
        print(f"startup {corner}: peak supply current {current[ramp][peak] * 1e6:.1f} uA at "
              f"{time[ramp][peak] * 1e6:.2f} us, above {CURRENT_MARK * 1e6:g} uA from {above[0] * 1e6:.2f} to "
              f"{above[-1] * 1e6:.2f} us, vbg {vbg[np.searchsorted(time, 50e-6 + RAMP)]:.5f} V at 60 us")
    for axes, label in ((top, "vbg (V)"), (bottom, "vdda current (uA)")):
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(label)
        axes.axvline(RAMP * 1e6, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_xlabel("time from the start of the 10 us vdda ramp (us)")
    top.legend(fontsize=8)
    save(fig, "startup.png", "start-up from a 10 us vdda ramp")

    typical = run_folder(runs, "typical", "psrr", "typical")
    line = {3.3: printed(typical, ["vbg_op_v"])["vbg_op_v"]}
    for vdd in (2.7, 3.6):
        line[vdd] = printed(run_folder(runs, "line", "psrr", f"typical_vdd_{vdd:g}"), ["vbg_op_v"])["vbg_op_v"]
    spread = max(line.values()) - min(line.values())
    print("line: " + ", ".join(f"vbg {line[vdd]:.6f} V at {vdd:g} V" for vdd in sorted(line)) +
          f", spread {spread * 1e6:.0f} uV, {spread / 0.9 * 1e3:.3f} mV/V over 2.7 to 3.6 V")

    frequency, rejection = supply_rejection(typical)
    fig, axes = figure()
    axes.semilogx(frequency, rejection)
    axes.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)")
    for at in (10, 1e3, 100e3):
        print(f"supply rejection at {at:g} Hz: {np.interp(np.log10(at), np.log10(frequency), rejection):.1f} dB")
    save(fig, "supply_rejection.png", "supply rejection of vbg")

    frequency, density = noise_spectrum(run_folder(runs, "noise", "noise", "typical"))
    fig, axes = figure()
    axes.loglog(frequency, density * 1e9)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    save(fig, "noise_density.png", "output noise density of vbg")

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
