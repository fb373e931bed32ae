from hemcurve import measure, simulate, trim
from hemcurve.design import CODE_MAX, CODE_MIN, TARGET_V

# vref settles within about 0.02 % of the tap by then at typical, which the offset and vref figures need
SETTLE = 100e-6
WINDOW = 20e-6
DEFAULT_TRTOL = 7
VREF_TARGET_V = 0.6


def main():
    corner = simulate.Corner()
    codes = [0] + list(range(CODE_MIN, CODE_MAX + 1))
    windows = [(0.0, SETTLE)] + [(SETTLE + WINDOW * index, SETTLE + WINDOW * (index + 1)) for index in range(len(codes) - 1)]

    body = [simulate.supplies(corner), simulate.inputs(corner, codes, [0] * len(codes), windows), simulate.DUT,
            ".control", "option temp=27", f"tran 100n {windows[-1][1]:.9g}"]
    body += [f"meas tran vbg_{index} find v(vbg) at={end - 0.2e-6:.9g}" for index, (_, end) in enumerate(windows)]
    body += [f"meas tran {node}_0 find v({probe}) at={SETTLE - 0.2e-6:.9g}" for node, probe in (("vref", "vref"), ("tap", "xdut.xbuffer.tap"))]
    body += [".endc"]
    log = simulate.run(corner, "trim_codes", simulate.deck(corner, "hemcurve trim codes at 27 C", "\n".join(body),
                                                             trtol=DEFAULT_TRTOL))
    found = simulate.values(log, [f"vbg_{index}" for index in range(len(codes))] + ["vref_0", "tap_0"])
    vbg = [found[f"vbg_{index}"] for index in range(len(codes))]

    # vref lags each 20 us code step through the tap filter and the buffer, so it is taken from the
    # settled first window, as a fixed ratio of vbg
    vref_ratio = found["vref_0"] / vbg[0]

    reading, curve = vbg[0], dict(zip(codes[1:], vbg[1:]))
    code = trim.trim_code(reading)
    step, pair = measure.largest_step_pct(sorted(curve), [curve[key] for key in sorted(curve)])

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
    print(f"vref_trimmed_v = {curve[code] * vref_ratio:.6f}")
    print(f"vref_residual_pct = {measure.residual_pct(curve[code] * vref_ratio, target=VREF_TARGET_V):.5f}")
    print(f"buffer_offset_mv = {(found['vref_0'] - found['tap_0']) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.command("trim", main)
