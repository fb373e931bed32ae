import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "crossings/hemcurve.toml"
LIMIT_FILES = ["signoff/hemcurve.limits.toml", "signoff/hemcurve.toml"]
BENCHES = ["startup", "headroom", "loop", "buffer", "system"]
ROWS = ["startup", "npn_vce", "saturation_margin", "phase_margin", "ictat_phase_margin", "function_corners", "clear_ok",
        "vref_startup", "buffer_phase_margin", "function_vref_corners", "vref_overshoot", "vref_code_load"]
OUT = "build/crossings"
DOC = Path("doc/crossings.rst")
FIGURE = re.compile(r"^(\w+)=(\S+)$")

INTRO = """\
Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop, buffer and system benches have run once at every crossing. These runs are made outside CI, on the extracted netlist of the drawn core and the schematic netlists of the other six cells. This page is written by crossings/report.py, which ``make crossings`` runs.

Corners
-------

The MOS column gives the NMOS letter first. The passives column gives the section used for the resistors, MIM capacitors and HBT alike.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives
     - vdda (V)
     - temperature (C)
     - vdd_logic (V)
"""

LIMITS = """
Limits
------

The rows below are judged at every crossing. Other printed figures are listed and not judged, because their rows hold at the sign-off corners alone. Note that the specification names the saturation margin at 2.7 V, slow MOS and -40 C, and among the crossings only ss_cold_bcs is at that condition. The row is judged at every crossing all the same.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
"""

RESULTS = """
Results
-------

The figures come from the extracted core and the schematics of the other cells. They were printed by ``{command}``, which ``make crossings`` runs from the root of the repository. A run that failed is listed with the message of signoff, and its rows count as missed.

.. list-table::
   :header-rows: 1
   :widths: 14 9 45 16 16

   * - corner
     - bench
     - figures
     - met
     - missed
"""


def spec_rows():
    found = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in ROWS:
                found[row["name"]] = row
    if missing := [name for name in ROWS if name not in found]:
        sys.exit(f"no row {', '.join(missing)} in {' or '.join(LIMIT_FILES)}")
    return [found[name] for name in ROWS]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def figures_of(text):
    """The figures of one summary line as printed, or None when the run failed."""
    pairs = [FIGURE.match(word) for word in text.split(", ")]
    if not pairs or not all(pairs):
        return None
    return {pair[1]: pair[2] for pair in pairs}


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def item(cells):
    return "   * - " + "\n     - ".join(cell or " " for cell in cells) + "\n"


def main(signoff):
    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    rows = spec_rows()
    names = [corner["name"] for corner in corners]
    command = [signoff, "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "-j", "6", "--out", OUT]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr

    # one summary line a run, "BENCH CORNER: figures" or the fault
    summaries = {}
    for line in done.stdout.splitlines():
        bench, _, rest = line.partition(" ")
        corner, colon, summary = rest.partition(": ")
        if bench in BENCHES and corner in names and colon:
            summaries[bench, corner] = summary.strip()

    text = INTRO
    for corner in corners:
        passives = "/".join(dict.fromkeys(corner[part] for part in ("res", "cap", "hbt")))
        text += item([corner["name"], corner["process"], passives, f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      f"{corner['params']['vdd_logic']:g}"])
    text += LIMITS
    for row in rows:
        text += item([row["name"], f"``{row['figure']}``", limit_text(row)])
    text += RESULTS.format(command=" ".join(["signoff", *command[1:]]))

    misses, failures = [], []
    for corner in names:
        for bench in BENCHES:
            judged = [row for row in rows if row["figure"].split(".")[0] == bench]
            summary = summaries.get((bench, corner))
            figures = figures_of(summary) if summary else None
            if figures is None:
                message = summary or f"no result printed (exit {done.returncode}): {' '.join(output.split()[-40:]) or 'no output'}"
                failures.append(f"{corner} {bench}: {message}")
                misses += [f"{corner}, {bench}: {row['name']} not measured, because the run failed" for row in judged]
                text += item([corner, bench, f"failed: {message}", "", ", ".join(row["name"] for row in judged)])
                continue
            met, missed = [], []
            for row in judged:
                name = row["figure"].split(".")[1]
                value = number(figures.get(name, ""))
                if value is None:
                    missed.append(f"{row['name']} ({name} = {figures.get(name, 'not printed')})")
                elif within(row, value):
                    met.append(row["name"])
                else:
                    missed.append(f"{row['name']} ({name} = {figures[name]})")
            misses += [f"{corner}, {bench}: {entry}" for entry in missed]
            text += item([corner, bench, ", ".join(f"{key} = {value}" for key, value in figures.items()),
                          ", ".join(met), ", ".join(missed)])

    text += "\nMisses\n------\n\n"
    text += "Every row that missed or was not measured at a crossing is listed below.\n\n" if misses else "Every row was met at every crossing.\n"
    text += "".join(f"- {entry}\n" for entry in misses)
    DOC.write_text(text)

    for entry in misses:
        print(f"missed: {entry}")
    for entry in failures:
        print(f"failed: {entry}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: python3 crossings/report.py [SIGNOFF]")
    sys.exit(main(sys.argv[1] if len(sys.argv) == 2 else "signoff"))
