import json
import sys
from pathlib import Path

import numpy as np

from hemcurve import blocks, model

GROUPS = {
    "all": lambda key: True,
    "npn": lambda key: key.startswith("area_"),
    "core npn": lambda key: key in ("area_q1", "area_q2"),
    "stack npn": lambda key: key.startswith(("area_dense", "area_sparse")),
    "mirrors": lambda key: key.startswith("vt_"),
    "core mirror": lambda key: key in ("vt_mp5", "vt_mp7"),
    "stack feeds": lambda key: key in ("vt_feed1", "vt_feed2", "vt_feed3", "vt_pedestal", "vt_mpr"),
    "stack sinks": lambda key: key in ("vt_mnrp", "vt_sink1p", "vt_sink2p", "vt_sink3p"),
    "i_c mirrors": lambda key: key in ("vt_mp12", "vt_mpq", "vt_mnrc", "vt_sink1c", "vt_sink2c", "vt_sink3c",
                                       "vt_mp11"),
    "output": lambda key: key in ("vt_mpo", "vt_mnro", "vt_mnso", "area_q3"),
    "resistors": lambda key: key.startswith("error_"),
}


# mirror sigmas scaled as by a larger gate area
SCALED = {
    "stack sinks and feeds, sigma / 2": (("stack sinks", "stack feeds"), 0.5),
    "every mirror, sigma / 1.41": (("mirrors",), 2 ** -0.5),
    "every mirror, sigma / 2": (("mirrors",), 0.5),
}


class Folder:
    def __init__(self, path):
        self.folder = path


def main(run, count):
    run = Path(run)
    try:
        record = json.loads((run / "model_card.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"model breakdown: no readable model_card.json in {run}: {error}")
    scratch = run / "breakdown"
    scratch.mkdir(exist_ok=True)
    corner = Folder(scratch)
    full = model.draw_samples(record["sigma"], record["areas"], record["unit_areas"], count=count)

    print(f"{'group':12s} {'untrimmed sigma':>16s} {'slope mean':>11s} {'slope sigma':>12s} {'yield':>7s}")
    for name, keep in GROUPS.items():
        samples = {key: values if keep(key) else np.full(count, 1.0 if key.startswith("area_") else 0.0)
                   for key, values in full.items()}
        result = model.trim_yield(corner, record["card"], samples, blocks.GRID)
        slope = result["slope"] * 1e6
        print(f"{name:12s} {result['untrimmed_sigma'] * 1e3:13.2f} mV {slope.mean():7.2f} uV/C "
              f"{slope.std(ddof=1):7.2f} uV/C {result['yield_pct']:6.2f} %")

    print()
    for name, (groups, factor) in SCALED.items():
        samples = {key: values * factor if any(GROUPS[group](key) for group in groups) else values
                   for key, values in full.items()}
        result = model.trim_yield(corner, record["card"], samples, blocks.GRID)
        print(f"{name}: slope sigma {result['slope'].std(ddof=1) * 1e6:.2f} uV/C, yield {result['yield_pct']:.2f} %")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: model_breakdown.py MODEL_RUN_FOLDER [SAMPLES]")
    try:
        main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 3000)
    except (model.ModelError, blocks.BlockError, ValueError) as error:
        sys.exit(f"model breakdown: {error}")
