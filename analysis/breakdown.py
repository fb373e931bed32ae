"""Writes doc/mismatch.rst: python3 analysis/breakdown.py [SAMPLES] [SEED]"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemcurve import devices
from hemcurve.reading import ReadingError, read_log

CELLS = ["hemcurve_startup", "hemcurve_core", "hemcurve_ictat", "hemcurve_stack", "hemcurve_output", "hemcurve_trim"]
CONFIG = "analysis/mismatch.toml"
DOC = Path("doc/mismatch.rst")
KELVIN = 273.15

# group: (cell, instance pattern) pairs that keep their mismatch
GROUPS = {
    "all": [(cell, r".") for cell in CELLS],
    "core npn": [("hemcurve_core", r"^xq")],
    "stack npn": [("hemcurve_stack", r"^xq")],
    "other npn": [("hemcurve_output", r"^xq"), ("hemcurve_ictat", r"^xq")],
    "core mos": [("hemcurve_core", r"^xm")],
    "ictat mos": [("hemcurve_ictat", r"^xm")],
    "stack feeds": [("hemcurve_stack", r"^xmp")],
    "stack sinks": [("hemcurve_stack", r"^xmn")],
    "output mos": [("hemcurve_output", r"^xm")],
    "resistors": [(cell, r"^xr") for cell in CELLS if cell != "hemcurve_trim"],
    "trim block": [("hemcurve_trim", r".")],
}
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_hv_[np]mos|npn13G2|rppd|rhigh|cap_cmim)\b", re.I)


def folder(group):
    return group.replace(" ", "_")


def write_cells(group):
    """Copies of the cells with mismatch switched off outside the group."""
    keep = GROUPS[group]
    out = Path("build/mismatch") / folder(group)
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        lines = []
        for line in (Path("cells") / f"{cell}.spice").read_text().split("\n"):
            device = DEVICE.match(line)
            if device and not any(cell == name and re.search(pattern, device[1]) for name, pattern in keep):
                line = line.split(";")[0].rstrip() + " mm_ok=0"
            lines.append(line)
        (out / f"{cell}.spice").write_text("\n".join(lines))


def run(group, samples, seed):
    write_cells(group)
    out = Path("build/mismatch/runs") / folder(group)
    command = ["signoff", "sim", CONFIG, "spread", "--corner", "typical", "--samples", str(samples), "-j", "6",
               "--out", str(out), "-D", f"group={folder(group)}"]
    if seed:
        command += ["--seed", str(seed)]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted((out / "spec" / "spread").glob("typical_sample_*/command.log"))
    if len(logs) != samples:
        sys.exit(f"{group}: {len(logs)} of {samples} samples ran\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows, failed = [], []
    for log in logs:
        try:
            found = read_log(log, [f"vbg_{name}_v" for name in ("cold", "trim", "hot")])
        except ReadingError as error:
            failed.append((log.parent.name.split("_sample_")[-1], str(error)))
            continue
        rows.append([found[f"vbg_{name}_v"] for name in ("cold", "trim", "hot")])
    if len(rows) < 2:
        sys.exit(f"{group}: {len(rows)} of {samples} samples gave figures")
    return np.array(rows), failed


def residue(table, nominal):
    """Error left at -40 and 125 C once the 27 C error is taken out as a ptat term."""
    error = table - nominal
    scale = (np.array([-40, 27, 125]) + KELVIN) / (27 + KELVIN)
    return error - np.outer(error[:, 1], scale)


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 30
    seed = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    results = {group: run(group, samples, seed) for group in GROUPS}
    tables = {group: table for group, (table, _) in results.items()}
    misses = [(group, sample) for group, (_, failed) in results.items() for sample, _ in failed]
    nominal = tables["all"].mean(axis=0)
    rows = []
    for group, table in tables.items():
        left = residue(table, nominal)
        rows.append((group, 1e3 * table[:, 1].std(ddof=1), 1e3 * left[:, 0].std(ddof=1), 1e3 * left[:, 2].std(ddof=1)))
    total = rows[0][1]
    parts = sum(row[1] ** 2 for row in rows[1:]) ** 0.5

    units = {npn.name: npn.units for npn in devices.design().npn}
    text = [
        "Mismatch breakdown",
        "==================",
        "",
        f"This run was made on the core with Q1:Q2 as {units['q1']} and {units['q2']} unit npn.",
        "The untrimmed spread of VBG is split by turning the PDK's mismatch on for one device group at a time, with",
        "every other instance given mm_ok=0. Each group takes the same "
        f"{samples} fixed seeds{f' from seed {seed}' if seed else ''} at typical, on the schematic, with code 0.",
        "VBG is read after a power-up at -40, 27 and 125 C. The residue columns give the sigma of the error left at",
        "each end of the range once the 27 C error is removed as a PTAT term, which is what a single trim cannot",
        "cancel (1 mV at an end is about 6 ppm/C of drift).",
        "",
        f"This page is written by analysis/breakdown.py, which ``make mismatch-breakdown`` runs with signoff sim on",
        f"{CONFIG}. The groups add in quadrature to {parts:.2f} mV against {total:.2f} mV for all devices together.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - group",
        "     - sigma at 27 C (mV)",
        "     - residue at -40 C (mV)",
        "     - residue at 125 C (mV)",
    ]
    for group, sigma, cold, hot in rows:
        text += [f"   * - {group}", f"     - {sigma:.2f}", f"     - {cold:.3f}", f"     - {hot:.3f}"]
    if misses:
        text += ["", "These samples gave no figures and are left out of their group's sigma: " +
                 ", ".join(f"sample {sample} of {group}" for group, sample in misses) +
                 ". Their logs are under build/mismatch/runs."]
    DOC.write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
