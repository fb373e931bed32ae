import os
from pathlib import Path

import numpy as np

from hemcurve import simulate
from hemcurve.reading import WrdataError, read_wrdata

CHANGES = [60e-6 + 100e-6 * index for index in range(7)]
WINDOW = 100e-6
TOLERANCE = 1e-3


def main():
    columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "mux.data", vectors=14)
    time = columns[0][0]
    vbg, _, base2, emit2, e2r, nb, n0, b1, n1, b2, n2, b3, vptat, e3 = (values for _, values in columns)

    # emitter above base, every npn
    reverse = [emit2 - base2, e2r - base2, -nb, n0 - b1, n1 - b1, n1 - b2, n2 - b2, n2 - b3, vptat - b3, e3 - base2]
    after = time >= CHANGES[0] - 1e-6
    reverse_max = max(float(np.max(junction[after])) for junction in reverse)

    unloaded = float(np.interp(CHANGES[0] - 1e-6, time, vbg))
    recovery = []
    for start in CHANGES:
        inside = (time > start) & (time <= start + WINDOW)
        outside = np.nonzero(inside & (np.abs(vbg - unloaded) > TOLERANCE))[0]
        if outside.size and time[outside[-1]] > start + WINDOW - 1e-6:
            raise WrdataError(f"vbg has not recovered within {WINDOW * 1e6:g} us of the change at {start * 1e6:g} us")
        recovery.append(time[outside[-1]] - start if outside.size else 0.0)

    print(f"reverse_vbe_max_v = {reverse_max:.4f}")
    print(f"recovery_us = {max(recovery) * 1e6:.3f}")
    print(f"worst_change_us = {CHANGES[int(np.argmax(recovery))] * 1e6:g}")


if __name__ == "__main__":
    simulate.command("mux", main)
