import sys

from hemcurve import devices, margins, simulate

SETTLE = 60e-6


def deck_body(corner, design, probes):
    nodes = devices.node_names([node for mos in design.mos for node in mos.terminals().values()] +
                               [node for npn in design.npn for node in (npn.collector, npn.base, npn.emitter)])
    lines = [simulate.supplies(corner), simulate.CODE_ZERO, simulate.DUT, devices.shadow_lines(design.mos), ".control",
             f"tran 50n {SETTLE:g}", "let last = length(v(vbg)) - 1", "let vbg_settled = v(vbg)[last]",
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


def main(probes=False):
    corner = simulate.Corner()
    design = devices.checked(corner.netlist)
    body, nodes = deck_body(corner, design, probes)
    log = simulate.run(corner, "headroom", simulate.deck(corner, "hemcurve saturation margin, settled after a 10 us supply ramp", body))

    names = ["vbg_settled", *nodes.values(), *(f"vdsat_{index}" for index in range(len(design.mos)))]
    if probes:
        names += [f"probe_{kind}_{index}" for index in range(len(design.mos)) for kind in ("vds", "vdsat")]
    found = simulate.values(log, names)
    voltage = {node: found[name] for node, name in nodes.items()} | {"0": 0.0}

    # mirrors, cascodes, clamps, sinks and followers, then every npn
    margin = {mos.name: margins.mos_margin(mos.pmos, voltage[mos.drain], voltage[mos.source],
                                           found[f"vdsat_{index}"], mos.name)
              for index, mos in enumerate(design.mos)}
    margin |= {npn.name: margins.npn_margin(voltage[npn.base], voltage[npn.collector], npn.name) for npn in design.npn}
    thinnest, least = margins.worst(margin)
    q2 = design.npn_named("q2")

    for name, value in sorted(margin.items(), key=lambda item: item[1]):
        print(f"margin of {name}: {value * 1e3:.2f} mV")
    print(f"thinnest device: {thinnest}")
    print(f"margin_mv = {least * 1e3:.4f}")
    print(f"vce_q2_v = {voltage[q2.collector] - voltage[q2.emitter]:.6f}")
    print(f"vbg_settled_v = {found['vbg_settled']:.6f}")

    # the kit's own probes, on the schematic only, against the shadow copies
    if probes:
        probed = {mos.name: found[f"probe_vds_{index}"] - abs(found[f"probe_vdsat_{index}"])
                  for index, mos in enumerate(design.mos)}
        difference = {name: abs(value - margin[name]) for name, value in probed.items()}
        worst_name, worst_difference = margins.worst(difference, largest=True)
        print(f"probe_margin_mv = {min(probed.values()) * 1e3:.4f}")
        print(f"probe_difference_mv = {worst_difference * 1e3:.6f}")
        print(f"largest difference: {worst_name}")


if __name__ == "__main__":
    simulate.command("headroom", lambda: main(probes="--probes" in sys.argv[1:]))
