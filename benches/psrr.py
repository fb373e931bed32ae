from hemcurve import measure, simulate
from hemcurve.reading import read_wrdata

LOADS_UA = (0, 10)
CAPACITANCES_PF = (10, 50)
NOMINAL = "load0_cap50"
POINTS_PER_DECADE = 20
LOW_HZ, HIGH_HZ = 1, 10e6
# vref can still move by a few tenths of a mV at the end of the 60 us power-up, so its points are
# held to 5 mV of it; a point of another solution lies hundreds of mV away
VREF_TOLERANCE = 5e-3

# vbg's dc figure stays at 10 hz, with its 1 hz reading printed beside it. Its rejection still
# rises below 10 hz (3.4 dB more at 1 hz at typical, 1.4 dB at slow_cold), so the two readings
# do not agree within 0.1 dB.
VBG_POINTS = (("dc", 10), ("1hz", 1), ("1k", 1e3), ("100k", 100e3))


def case(load_ua, capacitance_pf):
    return f"load{load_ua}_cap{capacitance_pf}"


def cases():
    return [(load, capacitance, case(load, capacitance)) for load in LOADS_UA for capacitance in CAPACITANCES_PF]


def controls():
    """One ac run for each load on vref, each followed by the operating point it solved."""
    lines = []
    for load, capacitance, name in cases():
        lines += [f"alter rvref = {simulate.load_resistance(load)}", f"alter cvref = {capacitance}p",
                  f"ac dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}", f"wrdata psrr_{name}.data vdb(vbg) vdb(vref)"]
        if name == NOMINAL:
            lines.append("wrdata psrr.data vdb(vbg) vdb(vref)")
        lines += simulate.ac_operating_point(("vbg", "vref"), name)
    return lines


def rejection(path):
    """Frequency and the rejection of vbg and of vref, in dB, from one ac run with 1 V on vdda."""
    (frequency, vbg_gain), (frequency_vref, vref_gain) = read_wrdata(path, vectors=2)
    if frequency.size != frequency_vref.size or (frequency != frequency_vref).any():
        raise simulate.SimulationError(f"{path}: vbg and vref on different frequencies")
    return frequency, -vbg_gain, -vref_gain


def vref_figures(frequency, vref):
    least, where = measure.band_minimum(frequency, vref, LOW_HZ, HIGH_HZ)
    return {"dc": measure.value_at_frequency(frequency, vref, LOW_HZ),
            "10k": measure.value_at_frequency(frequency, vref, 10e3),
            "min": least, "min_hz": where}


def main():
    corner = simulate.Corner()
    circuit = "\n".join([simulate.CODE_ZERO, simulate.DUT, f"rvref vref 0 {simulate.load_resistance(0)}"])
    nodesets, vbg_settled = simulate.settled(corner, "psrr_settle", circuit)
    vref_settled = simulate.nodeset_voltage(nodesets, "vref")

    log = simulate.small_signal(corner, "psrr_ac", "hemcurve supply rejection", circuit, nodesets,
                                {"ac_on_vdda": True, "ac_points": True, "control": controls()})
    points = simulate.values(log, [f"{node}_op_{name}" for _, _, name in cases() for node in ("vbg", "vref")])
    for _, _, name in cases():
        simulate.check_operating_point(points[f"vbg_op_{name}"], vbg_settled)
        simulate.check_operating_point(points[f"vref_op_{name}"], vref_settled, VREF_TOLERANCE, "vref")

    figures = {}
    for _, _, name in cases():
        frequency, vbg, vref = rejection(corner.folder / f"psrr_{name}.data")
        figures[name] = vref_figures(frequency, vref)
        if name == NOMINAL:
            vbg_figures = {label: measure.value_at_frequency(frequency, vbg, at) for label, at in VBG_POINTS}

    print(f"vbg_op_v = {points[f'vbg_op_{NOMINAL}']:.6f}")
    for label, _ in VBG_POINTS:
        print(f"psrr_{label}_db = {vbg_figures[label]:.3f}")

    for name, found in figures.items():
        print(f"vref_op_{name}_v = {points[f'vref_op_{name}']:.6f}")
        for label in ("dc", "10k", "min"):
            print(f"vref_psrr_{label}_{name}_db = {found[label]:.3f}")
        print(f"vref_psrr_min_{name}_hz = {found['min_hz']:.4g}")

    for label in ("dc", "10k", "min"):
        worst, value = measure.worst_case({name: found[label] for name, found in figures.items()})
        print(f"worst load for vref_psrr_{label}_db: {worst}")
        print(f"vref_psrr_{label}_db = {value:.3f}")
        if label == "min":
            print(f"vref_psrr_min_hz = {figures[worst]['min_hz']:.4g}")


if __name__ == "__main__":
    simulate.command("psrr", main)
