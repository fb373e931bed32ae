from hemcurve import measure, simulate, trim
from hemcurve.design import CODE_MAX, CODE_MIN, TARGET_V

SETTLE = 60e-6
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
    body += [f"meas tran vref_{index} find v(vref) at={end - 0.2e-6:.9g}" for index, (_, end) in enumerate(windows)]
    body += [f"meas tran tap_{index} find v(xdut.xbuffer.tap) at={end - 0.2e-6:.9g}" for index, (_, end) in enumerate(windows)]
    body += [".endc"]
    log = simulate.run(corner, "trim_codes", simulate.deck(corner, "hemcurve trim codes at 27 C", "\n".join(body),
                                                             trtol=DEFAULT_TRTOL))
    found = simulate.values(log, [f"{node}_{index}" for node in ("vbg", "vref", "tap") for index in range(len(codes))])
    vbg = [found[f"vbg_{index}"] for index in range(len(codes))]
    vref = dict(zip(codes[1:], (found[f"vref_{index}"] for index in range(1, len(codes)))))
    tap = dict(zip(codes[1:], (found[f"tap_{index}"] for index in range(1, len(codes)))))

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
    print(f"vref_trimmed_v = {vref[code]:.6f}")
    print(f"vref_residual_pct = {measure.residual_pct(vref[code], target=VREF_TARGET_V):.5f}")
    print(f"buffer_offset_mv = {(vref[code] - tap[code]) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.command("trim", main)
