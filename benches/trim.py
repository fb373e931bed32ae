from hemcurve import measure, simulate, trim
from hemcurve.design import CODE_MAX, CODE_MIN, TARGET_V

# vref settles within about 0.02 % of the tap by then at typical, which the offset and vref figures need
SETTLE = 100e-6
WINDOW = 20e-6
DEFAULT_TRTOL = 7
VREF_TARGET_V = 0.6
# 1 us time steps moved the largest code step by 3 uV at most against 100 ns, in three quarters of the time
STEP = 1e-6

# vref is read 5 us before the end of each window as well, and the trimmed code's two readings
# must agree within 50 uV, under 2 % of the 0.5 % residual allowed on vref
READING_GAP = 5e-6
SETTLED_READING_V = 50e-6
# a trimmed code whose window has not settled is read again from a power-up at that code
POWER_UP_GAP = 10e-6
EXTENSIONS = 4


def main():
    corner = simulate.Corner()
    codes = [0] + list(range(CODE_MIN, CODE_MAX + 1))
    windows = [(0.0, SETTLE)] + [(SETTLE + WINDOW * index, SETTLE + WINDOW * (index + 1)) for index in range(len(codes) - 1)]

    readings = []
    for index, (_, end) in enumerate(windows):
        readings += [f"meas tran vbg_{index} find v(vbg) at={end - 0.2e-6:.9g}",
                     f"meas tran vref_{index} find v(vref) at={end - 0.2e-6:.9g}",
                     f"meas tran vref_early_{index} find v(vref) at={end - 0.2e-6 - READING_GAP:.9g}",
                     f"meas tran tap_{index} find v(xdut.xbuffer.tap) at={end - 0.2e-6:.9g}"]

    def code_steps(step):
        return "\n".join([simulate.supplies(corner), simulate.inputs(corner, codes, [0] * len(codes), windows),
                          simulate.DUT, ".control", "option temp=27", f"tran {step:g} {windows[-1][1]:.9g}", *readings,
                          ".endc"])

    log, (step, trtol) = simulate.run_stepped(corner, "trim_codes", "hemcurve trim codes at 27 C", code_steps, STEP,
                                              DEFAULT_TRTOL)
    if (step, trtol) != (STEP, DEFAULT_TRTOL):
        print(f"code steps ran at {step * 1e9:g} ns and trtol={trtol}, after a timestep too small")
    found = simulate.values(log, [f"{node}_{index}" for node in ("vbg", "vref", "vref_early", "tap")
                                  for index in range(len(codes))])
    vbg = [found[f"vbg_{index}"] for index in range(len(codes))]
    vref_ratio = found["vref_0"] / vbg[0]

    reading, curve = vbg[0], dict(zip(codes[1:], vbg[1:]))
    code = trim.trim_code(reading)
    step, pair = measure.largest_step_pct(sorted(curve), [curve[key] for key in sorted(curve)])

    # code 0 also holds the settled first window, which is read in place of its 20 us one
    window = 0 if code == 0 else codes.index(code, 1)
    change = found[f"vref_{window}"] - found[f"vref_early_{window}"]
    try:
        measure.settled({"vref": found[f"vref_early_{window}"]}, {"vref": found[f"vref_{window}"]}, SETTLED_READING_V)
        vref, tap, source = found[f"vref_{window}"], found[f"tap_{window}"], f"window {window} of the code steps"
    except measure.MeasureError as error:
        print(f"vref at code {code}, window from {windows[window][0] * 1e6:g} to {windows[window][1] * 1e6:g} us, {error}")
        circuit = simulate.static_inputs(corner, code) + "\n" + simulate.DUT
        again = simulate.settled_power_up(corner, "trim_trimmed", circuit, {"vref": "vref", "tap": "xdut.xbuffer.tap"},
                                          SETTLED_READING_V, temperature=27, first=SETTLE, gap=POWER_UP_GAP,
                                          extension=SETTLE / 2, extensions=EXTENSIONS, trtol=DEFAULT_TRTOL)
        vref, tap = again["values"]["vref"], again["values"]["tap"]
        source = f"power-up at code {code}, read at {again['read_at'] * 1e6:g} us"

    print(f"vbg_untrimmed_v = {reading:.6f}")
    print(f"trim_code = {code}")
    print(f"residual_pct = {measure.residual_pct(curve[code]):.5f}")
    print(f"reach_margin_pct = {measure.reach_margin_pct(curve[CODE_MAX], curve[CODE_MIN]):.5f}")
    print(f"step_pct = {step:.5f}")
    print(f"step_carry_pct = {abs(curve[0] - curve[-1]) / TARGET_V * 100:.5f}")
    print(f"step_seven_eight_pct = {abs(curve[8] - curve[7]) / TARGET_V * 100:.5f}")
    print(f"lsb_mv = {(curve[CODE_MAX] - curve[CODE_MIN]) / (CODE_MAX - CODE_MIN) * 1e3:.5f}")
    print(f"worst_step_from = {pair[0]}")
    print(f"code_zero_repeat_mv = {(curve[0] - reading) * 1e3:.5f}")
    print(f"vref_ratio = {vref_ratio:.6f}")
    print(f"vref at the trimmed code: {source}")
    print(f"vref_trimmed_v = {vref:.6f}")
    print(f"vref_window_change_uv = {change * 1e6:.2f}")
    print(f"tap_trimmed_v = {tap:.6f}")
    print(f"vref_residual_pct = {measure.residual_pct(vref, target=VREF_TARGET_V):.5f}")
    print(f"buffer_offset_mv = {(found['vref_0'] - found['tap_0']) * 1e3:.4f}")
    print(f"buffer_offset_trimmed_mv = {(vref - tap) * 1e3:.4f}")
    changes = [abs(found[f"vref_{index}"] - found[f"vref_early_{index}"]) for index in range(len(codes))]
    print(f"vref_window_change_max_uv = {max(changes) * 1e6:.2f}")


if __name__ == "__main__":
    simulate.command("trim", main)
