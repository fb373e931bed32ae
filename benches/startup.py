from hemcurve import devices, margins, simulate

RAMP = 10e-6
END = 150e-6
SETTLED_FROM = 60e-6
CURRENT_FROM = 140e-6


def deck_body(corner, design):
    lines = [simulate.supplies(corner, RAMP), simulate.CODE_ZERO, simulate.DUT, ".control", f"tran 20n {END:g}",
             "wrdata startup.data v(vbg) i(vdda) v(vref)",
             f"meas tran vbg_final find v(vbg) at={END:g}",
             f"meas tran vbg_high max v(vbg) from={SETTLED_FROM:g} to={END:g}",
             f"meas tran vbg_low min v(vbg) from={SETTLED_FROM:g} to={END:g}",
             f"meas tran vref_final find v(vref) at={END:g}",
             f"meas tran vref_high max v(vref) from={SETTLED_FROM:g} to={END:g}",
             f"meas tran vref_low min v(vref) from={SETTLED_FROM:g} to={END:g}",
             f"meas tran vbg_ramp_end find v(vbg) at={RAMP:g}",
             f"meas tran pbias_ramp_end find v(xdut.pbias) at={RAMP:g}",
             f"meas tran pbias_final find v(xdut.pbias) at={END:g}",
             f"meas tran idd_avg avg i(vdda) from={CURRENT_FROM:g} to={END:g}",
             "print vbg_final vbg_high vbg_low vref_final vref_high vref_low vbg_ramp_end pbias_ramp_end pbias_final idd_avg"]

    # every npn, ramp and settled
    for npn in design.npn:
        lines += [f"let vce_{npn.name} = {devices.voltage(npn.collector)} - {devices.voltage(npn.emitter)}",
                  f"let vce_{npn.name}_peak = vecmax(vce_{npn.name})", f"print vce_{npn.name}_peak"]
    lines.append(".endc")
    return "\n".join(lines)


def main():
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    log = simulate.run(corner, "startup", simulate.deck(corner, "hemcurve start-up from a 10 us supply ramp",
                                                        deck_body(corner, design)))
    names = ["vbg_final", "vbg_high", "vbg_low", "vref_final", "vref_high", "vref_low", "vbg_ramp_end",
             "pbias_ramp_end", "pbias_final", "idd_avg", *(f"vce_{npn.name}_peak" for npn in design.npn)]
    found = simulate.values(log, names)

    peaks = {npn.name: found[f"vce_{npn.name}_peak"] for npn in design.npn}
    highest, vce_max = margins.worst(peaks, largest=True)
    for name, value in peaks.items():
        print(f"vce_{name}_peak_v = {value:.4f}")
    print(f"highest vce: {highest}")
    print(f"vbg_final = {found['vbg_final']:.6f}")
    print(f"error_pct = {margins.settling_error_pct(found['vbg_final'], found['vbg_high'], found['vbg_low']):.5f}")
    print(f"vbg_ramp_end_v = {found['vbg_ramp_end']:.6f}")
    print(f"pbias_ramp_end_mv = {(found['pbias_ramp_end'] - found['pbias_final']) * 1e3:.3f}")
    print(f"vref_final = {found['vref_final']:.6f}")
    print(f"vref_error_pct = {margins.settling_error_pct(found['vref_final'], found['vref_high'], found['vref_low']):.5f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"idd_ua = {-1e6 * found['idd_avg']:.4f}")


if __name__ == "__main__":
    simulate.command("startup", main)
