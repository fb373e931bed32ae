from hemcurve import devices, noise, simulate

POINTS_PER_DECADE = 20
LOW_BAND = (0.1, 10)
HIGH_BAND = (10, 100e3)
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


def main():
    corner = simulate.Corner()
    names = labels(corner)
    ratios = resistor_ratios(corner)
    for model, ratio in ratios.items():
        if ratio < SILENT_RATIO:
            raise simulate.SimulationError(f"{model} gives {ratio:.3f} of its thermal noise, silent in .noise")

    circuit = simulate.CODE_ZERO + "\n" + simulate.DUT
    nodesets, vbg_settled = simulate.settled(corner, "noise_settle", circuit)

    # ngspice numbers the plots noise1 to noise4 in this order, after op1
    control = [f"noise v(vbg) vdda dec {POINTS_PER_DECADE} {LOW_BAND[0]:g} {LOW_BAND[1]:g} 1",
               "let low_rms = onoise_total", "print low_rms", "setplot noise1", "write noise_low.raw",
               f"noise v(vbg) vdda dec {POINTS_PER_DECADE} {HIGH_BAND[0]:g} {HIGH_BAND[1]:g} 1",
               "let high_rms = onoise_total", "print high_rms", "setplot noise3", "write noise_high.raw"]
    log = simulate.small_signal(corner, "noise", "hemcurve output noise", circuit, nodesets,
                                {"ac_on_vdda": True, "control": control})
    found = simulate.values(log, ["vbg_op", "low_rms", "high_rms"])
    simulate.check_operating_point(found["vbg_op"], vbg_settled)

    _, _, low_ranked = band(corner, "noise_low.raw", *LOW_BAND, found["low_rms"], names)
    frequency, density, high_ranked = band(corner, "noise_high.raw", *HIGH_BAND, found["high_rms"], names)

    print(f"vbg_op_v = {found['vbg_op']:.6f}")
    for name, at in SPOTS:
        print(f"density_{name}_nv = {noise.spot(frequency, density, at) * 1e9:.2f}")
    print(f"rms_low_uv = {found['low_rms'] * 1e6:.3f}")
    print(f"rms_high_uv = {found['high_rms'] * 1e6:.3f}")
    for model, ratio in ratios.items():
        print(f"{model}_thermal_ratio = {ratio:.4f}")
    for title, ranked in (("0.1 to 10 Hz", low_ranked), ("10 Hz to 100 kHz", high_ranked)):
        print(f"largest contributors, {title}:")
        for device, share in ranked[:LISTED]:
            print(f"  {device}: {share * 100:.1f} %")


if __name__ == "__main__":
    simulate.command("noise", main)
