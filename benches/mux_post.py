import os
from pathlib import Path

import numpy as np

from hemcurve import measure, simulate
from hemcurve.reading import read_wrdata

CHANGES = [60e-6 + 100e-6 * index for index in range(7)]
WINDOW = 100e-6
TOLERANCE = 1e-3


def main():
    columns = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "mux.data", vectors=15)
    time = columns[0][0]
    vbg, _, base2, emit2, e2r, nb, e14, n0, b1, n1, b2, n2, b3, vptat, e3 = (values for _, values in columns)

    # emitter above base, every npn
    reverse = [emit2 - base2, e2r - base2, -nb, -e14, n0 - b1, n1 - b1, n1 - b2, n2 - b2, n2 - b3, vptat - b3, e3 - base2]
    after = time >= CHANGES[0] - 1e-6
    reverse_max = max(float(np.max(junction[after])) for junction in reverse)

    unloaded = float(np.interp(CHANGES[0] - 1e-6, time, vbg))
    recovery, worst_change = measure.recovery_us(time, vbg, CHANGES, WINDOW, unloaded, TOLERANCE)

    print(f"reverse_vbe_max_v = {reverse_max:.4f}")
    print(f"recovery_us = {recovery:.3f}")
    print(f"worst_change_us = {worst_change * 1e6:g}")


if __name__ == "__main__":
    simulate.command("mux", main)
