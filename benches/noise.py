from hemcurve import devices, noise, simulate

POINTS_PER_DECADE = 20
BANDS = (("low", (0.1, 10)), ("high", (10, 100e3)))
OUTPUTS = ("vbg", "vref")
SPOTS = (("10", 10), ("1k", 1e3), ("100k", 100e3))
LISTED = 8
# per-device shares must add up to the total spectrum
SHARE_SUM_TOLERANCE = 0.01
# a poly resistor well under its thermal noise is silent in .noise
SILENT_RATIO = 0.5

RESISTORS = (("rppd", "w=2u l=105u"), ("rhigh", "w=1u l=255u"))
RESISTOR_CURRENT = 1e-6
RESISTOR_FREQUENCY = 100e3


def labels(corner):
    """Schematic device names for the elements of every simulated cell, by cell instance."""
    schematic = devices.read_cells()
    simulated = devices.parse(corner.netlist.read_text(), str(corner.netlist))
    found = {}
    for element in schematic[devices.TOP_CELL].elements:
        if element.model not in devices.CELLS:
            continue
        if element.model not in simulated:
            raise simulate.SimulationError(f"{corner.netlist} holds no .subckt {element.model}")
        for name, text in noise.device_names(schematic[element.model], simulated[element.model]).items():
            found[(element.name, name)] = text
    return found


def resistor_ratios(corner):
    """Output density of one rppd and one rhigh over their thermal density at the corner's temperature."""
    ratios = {}
    for model, size in RESISTORS:
        body = [f"itest 0 top dc {RESISTOR_CURRENT:g} ac 1", f"xr top 0 0 {model} {size} b=0", ".control", "op",
                f"let resistance = v(top) / {RESISTOR_CURRENT:g}", "print resistance",
                f"noise v(top) itest lin 1 {RESISTOR_FREQUENCY:g} {RESISTOR_FREQUENCY:g}",
                "setplot noise1", "let density = onoise_spectrum", "print density", ".endc"]
        text = (f"hemcurve {model} thermal noise\n.include {corner.header}\n"
                ".option method=gear reltol=1e-4\n" + "\n".join(body) + "\n.end\n")
        found = simulate.values(simulate.run(corner, f"noise_{model}", text), ["resistance", "density"])
        ratios[model] = found["density"] / noise.thermal_density(found["resistance"], corner.temp)
    return ratios


def band(corner, path, low, high, total, names):
    found, table = simulate.read_raw(corner.folder / path)
    found = [name[2:-1] if name.startswith("v(") else name for name in found]
    frequency, spectra = table[:, 0].real, table.real
    if found[0] != "frequency":
        raise simulate.SimulationError(f"{path} is not a noise spectrum")
    power = noise.band_power(frequency, spectra[:, found.index("onoise_spectrum")], low, high)
    if abs(power ** 0.5 / total - 1) > 0.01:
        raise simulate.SimulationError(f"{path}: spectrum gives {power ** 0.5:.4g} V, .noise {total:.4g} V")
    ranked, share_sum = noise.contributions(found, frequency, spectra, low, high, names)
    if abs(share_sum - 1) > SHARE_SUM_TOLERANCE:
        raise simulate.SimulationError(f"{path}: device shares add up to {share_sum:.4f} of the total")
    return frequency, spectra[:, found.index("onoise_spectrum")], ranked


def raw_name(node, band_name):
    return f"noise_{node}_{band_name}.raw"


def noise_control():
    """Both bands at vbg, then both at vref, each spectrum written to its own raw file."""
    lines = ["let vref_op = v(vref)", "print vref_op"]

    # every .noise adds a spectrum plot and a total plot after op1, so the spectra are noise1, 3, 5 and 7
    plot = 1
    for node in OUTPUTS:
        for band_name, (low, high) in BANDS:
            lines += [f"noise v({node}) vdda dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
                      f"let {node}_{band_name}_rms = onoise_total", f"print {node}_{band_name}_rms",
                      f"setplot noise{plot}", f"write {raw_name(node, band_name)}"]
            plot += 2
    return lines


def main():
    corner = simulate.Corner()
    names = labels(corner)
    ratios = resistor_ratios(corner)
    for model, ratio in ratios.items():
        if ratio < SILENT_RATIO:
            raise simulate.SimulationError(f"{model} gives {ratio:.3f} of its thermal noise, silent in .noise")

    circuit = simulate.CODE_ZERO + "\n" + simulate.DUT
    nodesets, vbg_settled = simulate.settled(corner, "noise_settle", circuit)

    log = simulate.small_signal(corner, "noise", "hemcurve output noise", circuit, nodesets,
                                {"ac_on_vdda": True, "control": noise_control()})
    totals = [f"{node}_{band_name}_rms" for node in OUTPUTS for band_name, _ in BANDS]
    found = simulate.values(log, ["vbg_op", "vref_op", *totals])
    simulate.check_operating_point(found["vbg_op"], vbg_settled)

    spectra = {}
    for node in OUTPUTS:
        for band_name, limits in BANDS:
            spectra[node, band_name] = band(corner, raw_name(node, band_name), *limits,
                                            found[f"{node}_{band_name}_rms"], names)

    # vbg keeps the unprefixed names it had before vref
    frequency, density, _ = spectra["vbg", "high"]
    print(f"vbg_op_v = {found['vbg_op']:.6f}")
    for name, at in SPOTS:
        print(f"density_{name}_nv = {noise.spot(frequency, density, at) * 1e9:.2f}")
    print(f"rms_low_uv = {found['vbg_low_rms'] * 1e6:.3f}")
    print(f"rms_high_uv = {found['vbg_high_rms'] * 1e6:.3f}")
    for model, ratio in ratios.items():
        print(f"{model}_thermal_ratio = {ratio:.4f}")

    frequency, density, _ = spectra["vref", "high"]
    print(f"vref_op_v = {found['vref_op']:.6f}")
    for name, at in SPOTS:
        print(f"vref_density_{name}_nv = {noise.spot(frequency, density, at) * 1e9:.2f}")
    print(f"vref_low_rms_uv = {found['vref_low_rms'] * 1e6:.3f}")
    print(f"vref_high_rms_uv = {found['vref_high_rms'] * 1e6:.3f}")

    for node in OUTPUTS:
        for band_name, (low, high) in BANDS:
            print(f"largest contributors at {node}, {low:g} to {high:g} Hz:")
            for device, share in spectra[node, band_name][2][:LISTED]:
                print(f"  {device}: {share * 100:.1f} %")


if __name__ == "__main__":
    simulate.command("noise", main)
