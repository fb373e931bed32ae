from hemcurve import devices, margins, simulate

RAMP = 10e-6
END = 150e-6
SETTLED_FROM = 60e-6
CURRENT_FROM = 140e-6

# vref loads as (uA into vss, pF); the first gives the supply current, the ramp's figures and startup.data
LOADS = ((0, 50), (0, 10), (10, 10), (10, 50))
MAIN = simulate.load_case(*LOADS[0])
# the datasheet draws the full load beside the main case
DRAWN = (MAIN, simulate.load_case(*LOADS[-1]))

MEASURED = ["vbg_final", "vbg_high", "vbg_low", "vref_final", "vref_high", "vref_low", "vref_peak", "vbg_ramp_end",
            "pbias_ramp_end", "pbias_final", "idd_avg"]


def deck_body(corner, design, load, data=None):
    # a 100 ns step limit reads within 0.003 % and 0.5 mV of VCE of a 20 ns one, in a third of the time
    lines = [simulate.supplies(corner, RAMP), simulate.CODE_ZERO, simulate.loaded_dut(*load), ".control",
             f"tran 100n {END:g}"]
    if data:
        lines.append(f"wrdata {data} v(vbg) i(vdda) v(vref)")
    lines += [f"meas tran vbg_final find v(vbg) at={END:g}",
              f"meas tran vbg_high max v(vbg) from={SETTLED_FROM:g} to={END:g}",
              f"meas tran vbg_low min v(vbg) from={SETTLED_FROM:g} to={END:g}",
              f"meas tran vref_final find v(vref) at={END:g}",
              f"meas tran vref_high max v(vref) from={SETTLED_FROM:g} to={END:g}",
              f"meas tran vref_low min v(vref) from={SETTLED_FROM:g} to={END:g}",
              f"meas tran vref_peak max v(vref) from=0 to={END:g}",
              f"meas tran vbg_ramp_end find v(vbg) at={RAMP:g}",
              f"meas tran pbias_ramp_end find v(xdut.pbias) at={RAMP:g}",
              f"meas tran pbias_final find v(xdut.pbias) at={END:g}",
              f"meas tran idd_avg avg i(vdda) from={CURRENT_FROM:g} to={END:g}",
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


def main():
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    npn_names = [npn.name for npn in design.npn]
    names = MEASURED + [f"vce_{npn}_peak" for npn in npn_names]

    # one power-up a load; the main case runs as startup.sp and writes startup.data
    found = {}
    for load in LOADS:
        case = simulate.load_case(*load)
        run = "startup" if case == MAIN else f"startup_{case}"
        title = f"hemcurve start-up from a 10 us supply ramp, {load[0]} uA and {load[1]} pF on vref"
        body = deck_body(corner, design, load, data=f"{run}.data" if case in DRAWN else None)
        log = simulate.run(corner, run, simulate.deck(corner, title, body))
        found[case] = simulate.values(log, names)

    for line in summary(found, npn_names):
        print(line)


if __name__ == "__main__":
    simulate.command("startup", main)
