import re
import sys
from dataclasses import dataclass

from hemcurve import devices, margins, simulate

RAMP = 10e-6
STEP = 100e-9
SETTLED_AFTER_RAMP = 50e-6
END_AFTER_RAMP = 140e-6
CURRENT_WINDOW = 10e-6

# ramps and step limits that a run may ask for, in seconds
RAMP_RANGE = (100e-9, 10e-3)
STEP_RANGE = (10e-9, 10e-6)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}

# vref loads as (uA into vss, pF); the first gives the supply current, the ramp's figures and startup.data
LOADS = ((0, 50), (0, 10), (10, 10), (10, 50))
MAIN = simulate.load_case(*LOADS[0])
# the datasheet draws the full load beside the main case
DRAWN = (MAIN, simulate.load_case(*LOADS[-1]))


@dataclass(frozen=True)
class Timing:
    ramp: float = RAMP
    step: float = STEP

    @property
    def end(self):
        return self.ramp + END_AFTER_RAMP

    @property
    def settled_from(self):
        return self.ramp + SETTLED_AFTER_RAMP

    @property
    def current_from(self):
        return self.end - CURRENT_WINDOW


def seconds(text, name):
    """A time written as in a deck (100u, 1m, 2.5e-6), in seconds."""
    found = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([mun]?)s?", text.strip().lower())
    if not found:
        raise ValueError(f"{name} {text!r} is not a time such as 100u or 1m")
    return float(found[1]) * SCALE[found[2]]


def chosen_timing(arguments):
    """The ramp and step limit from --ramp TIME and --step TIME, by default the 10 us ramp at 100 ns."""
    given = {"--ramp": None, "--step": None}
    words = list(arguments)
    while words:
        option = words.pop(0)
        if option not in given or given[option] is not None:
            raise ValueError(f"unknown or repeated argument {option!r}; startup takes --ramp TIME and --step TIME")
        if not words:
            raise ValueError(f"{option} needs a time")
        given[option] = seconds(words.pop(0), option)
    result = Timing(RAMP if given["--ramp"] is None else given["--ramp"], STEP if given["--step"] is None else given["--step"])
    for value, (low, high), name in ((result.ramp, RAMP_RANGE, "ramp"), (result.step, STEP_RANGE, "step limit")):
        if not low <= value <= high:
            raise ValueError(f"a {name} of {value:g} s lies outside {low:g} to {high:g} s")
    return result


MEASURED = ["vbg_final", "vbg_high", "vbg_low", "vref_final", "vref_high", "vref_low", "vref_peak", "vbg_ramp_end",
            "pbias_ramp_end", "pbias_final", "idd_avg"]


def deck_body(corner, design, load, data=None, timing=Timing()):
    # a 100 ns step limit reads within 0.003 % and 0.5 mV of VCE of a 20 ns one, in a third of the time
    end, settled_from = timing.end, timing.settled_from
    lines = [simulate.supplies(corner, timing.ramp), simulate.CODE_ZERO, simulate.loaded_dut(*load), ".control",
             f"tran {timing.step:g} {end:g}"]
    if data:
        lines.append(f"wrdata {data} v(vbg) i(vdda) v(vref)")
    lines += [f"meas tran vbg_final find v(vbg) at={end:g}",
              f"meas tran vbg_high max v(vbg) from={settled_from:g} to={end:g}",
              f"meas tran vbg_low min v(vbg) from={settled_from:g} to={end:g}",
              f"meas tran vref_final find v(vref) at={end:g}",
              f"meas tran vref_high max v(vref) from={settled_from:g} to={end:g}",
              f"meas tran vref_low min v(vref) from={settled_from:g} to={end:g}",
              f"meas tran vref_peak max v(vref) from=0 to={end:g}",
              f"meas tran vbg_ramp_end find v(vbg) at={timing.ramp:g}",
              f"meas tran pbias_ramp_end find v(xdut.pbias) at={timing.ramp:g}",
              f"meas tran pbias_final find v(xdut.pbias) at={end:g}",
              f"meas tran idd_avg avg i(vdda) from={timing.current_from:g} to={end:g}",
              f"print {' '.join(MEASURED)}"]

    # every npn, ramp and settled
    for npn in design.npn:
        lines += [f"let vce_{npn.name} = {devices.voltage(npn.collector)} - {devices.voltage(npn.emitter)}",
                  f"let vce_{npn.name}_peak = vecmax(vce_{npn.name})", f"print vce_{npn.name}_peak"]
    lines.append(".endc")
    return "\n".join(lines)


def summary(found, npn_names):
    """Printed lines: each case's figures, then the worst over the cases, with the supply current and
    the ramp's figures from the main case alone, because a dc load on vref adds its own current."""
    cases = [simulate.load_case(*load) for load in LOADS]
    if missing := [case for case in cases if case not in found]:
        raise simulate.SimulationError(f"no run of {', '.join(missing)}")
    lines, vbg_error, vref_error, overshoot, vce = [], {}, {}, {}, {}
    for name in cases:
        values = found[name]
        vbg_error[name] = margins.settling_error_pct(values["vbg_final"], values["vbg_high"], values["vbg_low"])
        vref_error[name] = margins.settling_error_pct(values["vref_final"], values["vref_high"], values["vref_low"])
        overshoot[name] = margins.overshoot_pct(values["vref_final"], values["vref_peak"])
        peaks = {npn: values[f"vce_{npn}_peak"] for npn in npn_names}
        vce[name] = margins.worst(peaks, largest=True)
        lines += [f"error_pct_{name} = {vbg_error[name]:.5f}",
                  f"vref_final_{name} = {values['vref_final']:.6f}",
                  f"vref_error_pct_{name} = {vref_error[name]:.5f}",
                  f"vref_overshoot_pct_{name} = {overshoot[name]:.5f}",
                  f"vce_max_v_{name} = {vce[name][1]:.4f}"]

    # each npn's peak over every case
    for npn in npn_names:
        _, value = margins.worst({name: found[name][f"vce_{npn}_peak"] for name in cases}, largest=True)
        lines.append(f"vce_{npn}_peak_v = {value:.4f}")
    vce_case, vce_max = margins.worst({name: peak for name, (_, peak) in vce.items()}, largest=True)
    highest = vce[vce_case][0]
    main = found[MAIN]
    vbg_case, vbg_worst = margins.worst(vbg_error, largest=True)
    vref_case, vref_worst = margins.worst(vref_error, largest=True)
    overshoot_case, overshoot_worst = margins.worst(overshoot, largest=True)
    lines += [f"highest vce: {highest} at {vce_case}",
              f"vbg_final = {main['vbg_final']:.6f}",
              f"worst vbg case: {vbg_case}",
              f"error_pct = {vbg_worst:.5f}",
              f"vbg_ramp_end_v = {main['vbg_ramp_end']:.6f}",
              f"pbias_ramp_end_mv = {(main['pbias_ramp_end'] - main['pbias_final']) * 1e3:.3f}",
              f"vref_final = {main['vref_final']:.6f}",
              f"worst vref case: {vref_case}",
              f"vref_error_pct = {vref_worst:.5f}",
              f"worst overshoot case: {overshoot_case}",
              f"vref_overshoot_pct = {overshoot_worst:.5f}",
              f"vce_max_v = {vce_max:.4f}",
              f"idd_ua = {-1e6 * main['idd_avg']:.4f}"]
    return lines


def main(timing=Timing()):
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    npn_names = [npn.name for npn in design.npn]
    names = MEASURED + [f"vce_{npn}_peak" for npn in npn_names]

    # one power-up a load; the main case runs as startup.sp and writes startup.data
    found = {}
    for load in LOADS:
        case = simulate.load_case(*load)
        run = "startup" if case == MAIN else f"startup_{case}"
        title = (f"hemcurve start-up from a {timing.ramp * 1e6:g} us supply ramp, {load[0]} uA and {load[1]} pF on vref, "
                 f"step limit {timing.step * 1e9:g} ns")
        body = deck_body(corner, design, load, data=f"{run}.data" if case in DRAWN else None, timing=timing)
        log = simulate.run(corner, run, simulate.deck(corner, title, body))
        found[case] = simulate.values(log, names)

    print(f"ramp {timing.ramp * 1e6:g} us, step limit {timing.step * 1e9:g} ns")
    for line in summary(found, npn_names):
        print(line)


if __name__ == "__main__":
    simulate.command("startup", lambda: main(chosen_timing(sys.argv[1:])))
