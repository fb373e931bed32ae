import sys

from hemcurve import devices, margins, simulate

# settled at 60 us; a 1 us step limit gave every margin within 0.01 mV of a 50 ns one at slow_cold, in 70 % of the time
SETTLE = 60e-6

# dc loads on vref in uA, each with 50 pF; the first gives vce_q2_v
LOADS_UA = (0, 10)
CAPACITANCE_PF = 50


def deck_body(corner, design, probes, load_ua=0, step=simulate.STEP_LIMIT):
    nodes = devices.node_names([node for mos in design.mos for node in mos.terminals().values()] +
                               [node for npn in design.npn for node in (npn.collector, npn.base, npn.emitter)])
    lines = [simulate.supplies(corner), simulate.CODE_ZERO, simulate.loaded_dut(load_ua, CAPACITANCE_PF),
             devices.shadow_lines(design.mos), ".control",
             f"tran 50n {SETTLE:g} 0 {step:g}", "let last = length(v(vbg)) - 1", "let vbg_settled = v(vbg)[last]",
             "print vbg_settled"]
    for node, name in nodes.items():
        lines += [f"let {name} = v({node})[last]", f"print {name}"]
    for index, mos in enumerate(design.mos):
        lines += [f"let vdsat_{index} = {mos.vdsat_probe}", f"print vdsat_{index}"]
        if probes:
            vds, vdsat = mos.probes
            lines += [f"let probe_vds_{index} = {vds}", f"let probe_vdsat_{index} = {vdsat}",
                      f"print probe_vds_{index} probe_vdsat_{index}"]
    lines.append(".endc")
    return "\n".join(lines), nodes


def device_margins(design, found, nodes):
    """Saturation margin of every listed device, and the node voltages, from one settled run."""
    voltage = {node: found[name] for node, name in nodes.items()} | {"0": 0.0}

    # mirrors, cascodes, clamps, sinks and followers, then every npn
    margin = {mos.name: margins.mos_margin(mos.pmos, voltage[mos.drain], voltage[mos.source],
                                           found[f"vdsat_{index}"], mos.name)
              for index, mos in enumerate(design.mos)}
    margin |= {npn.name: margins.npn_margin(voltage[npn.base], voltage[npn.collector], npn.name) for npn in design.npn}
    return margin, voltage


def thinnest(margin_by_case):
    """The case, the device and the least margin over every case."""
    if not margin_by_case:
        raise margins.MarginError("no case to choose from")
    least = {case: margins.worst(margin) for case, margin in margin_by_case.items()}
    case, _ = margins.worst({case: value for case, (_, value) in least.items()})
    return case, *least[case]


def main(probes=False):
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    margin_by_case, settled = {}, {}
    for load in LOADS_UA:
        case = simulate.load_case(load, CAPACITANCE_PF)
        first = load == LOADS_UA[0]
        probed_here = probes and first
        _, nodes = deck_body(corner, design, probed_here, load)
        title = f"hemcurve saturation margin, settled after a 10 us supply ramp, {load} uA on vref"
        # at the ss_cold_bcs crossing the 1 us step limit stops with a timestep too small, 100 ns runs through
        log, _ = simulate.run_stepped(corner, "headroom" if first else f"headroom_load{load}", title,
                                      lambda step: deck_body(corner, design, probed_here, load, step)[0])

        names = ["vbg_settled", *nodes.values(), *(f"vdsat_{index}" for index in range(len(design.mos)))]
        if probed_here:
            names += [f"probe_{kind}_{index}" for index in range(len(design.mos)) for kind in ("vds", "vdsat")]
        found = simulate.values(log, names)
        margin_by_case[case], voltage = device_margins(design, found, nodes)
        settled[case] = found, voltage
        name, least = margins.worst(margin_by_case[case])
        print(f"margin_mv_{case} = {least * 1e3:.4f}")
        print(f"thinnest device at {case}: {name}")

    case, device, least = thinnest(margin_by_case)
    found, voltage = settled[simulate.load_case(LOADS_UA[0], CAPACITANCE_PF)]
    q2 = design.npn_named("q2")
    for name, value in sorted(margin_by_case[case].items(), key=lambda item: item[1]):
        print(f"margin of {name} at {case}: {value * 1e3:.2f} mV")
    print(f"thinnest device: {device} at {case}")
    print(f"margin_mv = {least * 1e3:.4f}")
    print(f"vce_q2_v = {voltage[q2.collector] - voltage[q2.emitter]:.6f}")
    print(f"vbg_settled_v = {found['vbg_settled']:.6f}")

    # the kit's own probes, on the schematic only, against the shadow copies
    if probes:
        margin = margin_by_case[simulate.load_case(LOADS_UA[0], CAPACITANCE_PF)]
        probed = {mos.name: found[f"probe_vds_{index}"] - abs(found[f"probe_vdsat_{index}"])
                  for index, mos in enumerate(design.mos)}
        difference = {name: abs(value - margin[name]) for name, value in probed.items()}
        worst_name, worst_difference = margins.worst(difference, largest=True)
        print(f"probe_margin_mv = {min(probed.values()) * 1e3:.4f}")
        print(f"probe_difference_mv = {worst_difference * 1e3:.6f}")
        print(f"largest difference: {worst_name}")


if __name__ == "__main__":
    simulate.command("headroom", lambda: main(probes="--probes" in sys.argv[1:]))
