import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "crossings/hemcurve.toml"
LIMIT_FILES = ["signoff/hemcurve.limits.toml", "signoff/hemcurve.toml"]
BENCHES = ["startup", "headroom", "loop", "buffer", "system", "power_up_code"]
ROWS = ["startup", "npn_vce", "saturation_margin", "phase_margin", "ictat_phase_margin", "function_corners", "clear_ok",
        "vref_startup", "buffer_phase_margin", "function_vref_corners", "vref_overshoot", "vref_code_load",
        "buffer_first_stage", "buffer_load_regulation", "startup_code_load"]
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
LOGS = ("command.log", "run.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
PRINTED = re.compile(r"^\w+=")

# per-load figures of the start-up, headroom and buffer benches, whose worst is printed beside them
LOAD_CASE = re.compile(r"_load\d+_cap\d+(_|$)")

INTRO = """\
Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop, buffer, system and power_up_code benches have run once at every crossing. The power_up_code bench runs with vdda at 3.6 V and codes 15 and -1 at every crossing, as its rows set them. These runs are made outside CI, on the extracted netlist of the drawn core and the schematic netlists of the other six cells. This page is written by crossings/report.py, which ``make crossings`` runs.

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

The figures come from the extracted core and the schematics of the other cells. They were printed by ``{command}``, which ``make crossings`` runs from the root of the repository. The start-up bench runs four loads on vref (0 and 10 uA with 10 and 50 pF) and the headroom bench two (0 and 10 uA), and each prints the worst of its loads, which is the figure judged. The system deck runs once at its own load (10 uA and 50 pF) and once at each of the four loads of the vref_code_load row, which is judged at the worst of the four. A run that failed is listed with the message of signoff, and its rows count as missed.

.. list-table::
   :header-rows: 1
   :widths: 14 9 45 16 16

   * - corner
     - bench
     - figures
     - met
     - missed
"""


class ReportError(RuntimeError):
    pass


def spec_rows():
    found = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in ROWS:
                found[row["name"]] = row
    if missing := [name for name in ROWS if name not in found]:
        raise ReportError(f"no row {', '.join(missing)} in {' or '.join(LIMIT_FILES)}")
    return [found[name] for name in ROWS]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def margin(row, value):
    """Distance inside the row's limits, negative outside."""
    return min(([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else []))


def points(row, corner):
    """Labels of the runs a row is judged on at one corner, as signoff names them: the corner, then
    each combination of the row's conditions in the order of their names."""
    at = sorted((name.lower(), value if isinstance(value, list) else [value]) for name, value in row.get("at", {}).items())
    return [" ".join([corner, *(f"{name}={value}" for (name, _), value in zip(at, values))])
            for values in itertools.product(*(values for _, values in at))]


def folder(out, bench, label):
    return out / "spec" / bench / re.sub(r"[^\w.+-]", "_", label)


def figures_of(text):
    """Every 'name = value' line of a log, by name in lower case, with each value as printed."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(value)
    return found


def run_figures(path):
    """Figures of the run in one folder, or None when it left no log."""
    for name in LOGS:
        if (path / name).is_file():
            return figures_of((path / name).read_text())
    return None


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def judge(row, runs):
    """The worst value of a row over its runs, with the run, or the reason there is none.

    runs maps each label to its figures, or to None for a run that left no figures. Returns
    (value, label, reason) with value None where any run lacks a readable figure."""
    if not runs:
        raise ReportError(f"row {row['name']} has no runs to judge")
    name = row["figure"].split(".", 1)[1].lower()
    found = []
    for label, figures in runs.items():
        if figures is None:
            return None, label, "the run failed"
        printed = figures.get(name)
        if not printed:
            return None, label, f"{name} not printed"
        values = [number(text) for text in printed]
        if None in values:
            return None, label, f"{name} = {printed[values.index(None)]}"
        found += [(value, label) for value in values]
    value, label = min(found, key=lambda pair: margin(row, pair[0]))
    return value, label, ""


def shown(figures, names=None):
    """Figures as text, each name once with its last value, or its range where it was printed more than once."""
    words = []
    for name, printed in figures.items():
        if LOAD_CASE.search(name) or names is not None and name not in names:
            continue
        values = [number(text) for text in printed]
        if None in values:
            words.append(f"{name} = {printed[values.index(None)]}")
        elif len(set(values)) > 1:
            words.append(f"{name} = {min(values):.5g}..{max(values):.5g}")
        else:
            words.append(f"{name} = {values[0]:.5g}")
    return ", ".join(words)


def summaries_of(output, benches, names):
    """signoff's summary line of each run, by (bench, label)."""
    found = {}
    for line in output.splitlines():
        head, colon, summary = line.partition(": ")
        bench, _, label = head.partition(" ")
        if colon and bench in benches and label.split(" ")[0] in names:
            found[bench, label] = summary.strip()
    return found


def item(cells):
    return "   * - " + "\n     - ".join(cell or " " for cell in cells) + "\n"


def corner_results(corner, bench, rows, out, summaries):
    """The figures, met and missed cells of one bench at one corner, and the misses as sentences."""
    judged = [row for row in rows if row["figure"].split(".")[0] == bench]
    # the corner's own run exists only where a row of the bench sets no conditions, or no row judges the bench
    labels = list(dict.fromkeys([label for row in judged for label in points(row, corner)] or [corner]))
    runs = {label: run_figures(folder(out, bench, label)) for label in labels}

    # signoff's line of a failed run gives its fault instead of figures, whatever its log holds
    shown_runs, broken = [], []
    for label, figures in runs.items():
        summary = summaries.get((bench, label))
        if figures is None or summary is not None and not PRINTED.match(summary):
            runs[label] = None
            message = re.sub(r"\s*\(see [^)]*\)", "", summary or "no log and no line from signoff")
            broken.append(f"{label} failed: {message}")
        elif label == corner:
            shown_runs.append(shown(figures))
        else:
            names = {row["figure"].split(".", 1)[1].lower() for row in judged if label in points(row, corner)}
            conditions = label[len(corner):].strip().replace(" ", ", ")
            shown_runs.append(f"{shown(figures, names)} ({conditions})")

    met, missed, misses = [], [], []
    for row in judged:
        value, label, reason = judge(row, {label: runs[label] for label in points(row, corner)})
        where = label[len(corner):].strip().replace(" ", ", ")
        where = f" at {where}" if where else ""
        if value is None:
            missed.append(f"{row['name']} ({reason}{where})")
            misses.append(f"{corner}, {bench}: {row['name']} not measured, because {reason}{where}")
        elif margin(row, value) >= 0:
            met.append(row["name"])
        else:
            unit = f" {row['unit']}" if row.get("unit") else ""
            missed.append(f"{row['name']} ({value:.5g}{unit}{where})")
            misses.append(f"{corner}, {bench}: {row['name']} missed, {value:.5g} against {limit_text(row)}{where}")
    figures_text = "; ".join(broken + [text for text in shown_runs if text])
    return [corner, bench, figures_text, ", ".join(met), ", ".join(missed)], misses, broken


def page(corners, rows, command, out, summaries):
    text = INTRO
    for corner in corners:
        passives = "/".join(dict.fromkeys(corner[part] for part in ("res", "cap", "hbt")))
        text += item([corner["name"], corner["process"], passives, f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      f"{corner['params']['vdd_logic']:g}"])
    text += LIMITS
    for row in rows:
        text += item([row["name"], f"``{row['figure']}``", limit_text(row)])
    text += RESULTS.format(command=command)

    misses, broken = [], []
    for corner in corners:
        for bench in BENCHES:
            cells, missed, failed = corner_results(corner["name"], bench, rows, out, summaries)
            text += item(cells)
            misses += missed
            broken += [f"{bench} {entry}" for entry in failed]

    text += "\nMisses\n------\n\n"
    text += "Every row that missed or was not measured at a crossing is listed below.\n\n" if misses else "Every row was met at every crossing.\n"
    text += "".join(f"- {entry}\n" for entry in misses)
    return text, misses, broken


def simulated(signoff, jobs, names):
    """Runs signoff and returns the command as the page gives it and its printout, which is kept in OUT/sim.log."""
    command = [signoff, "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "-j", str(jobs), "--out", str(OUT)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    shown_command = " ".join(["signoff", *command[1:]])

    # signoff empties its folder first, so its own printout goes in after the run
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sim.log").write_text(f"command: {shown_command}\n{output}")
    if not (OUT / "spec").is_dir():
        raise ReportError(f"signoff left no runs in {OUT} (exit {done.returncode}): {' '.join(output.split()[-40:]) or 'no output'}")
    return shown_command, output


def kept():
    """The command and printout of the last run, from OUT/sim.log."""
    path = OUT / "sim.log"
    if not path.is_file() or not (OUT / "spec").is_dir():
        raise ReportError(f"no runs in {OUT}: run make crossings first")
    first, _, output = path.read_text().partition("\n")
    if not first.startswith("command: "):
        raise ReportError(f"{path} does not begin with the command that made it")
    return first[len("command: "):], output


def main(signoff, jobs, again=True):
    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    rows = spec_rows()
    names = [corner["name"] for corner in corners]
    command, output = simulated(signoff, jobs, names) if again else kept()

    text, misses, broken = page(corners, rows, command, OUT, summaries_of(output, BENCHES, names))
    DOC.write_text(text)
    for entry in misses:
        print(f"missed: {entry}")
    for entry in broken:
        print(f"failed: {entry}", file=sys.stderr)
    return 1 if broken else 0


def arguments(words):
    """SIGNOFF, --jobs N (by default at most three of the machine's cores) and --written, which writes the
    page again from the runs in OUT without running them."""
    words = list(words)
    again = "--written" not in words
    words = [word for word in words if word != "--written"]
    jobs = min(3, os.cpu_count() or 1)
    if "--jobs" in words:
        index = words.index("--jobs")
        if index + 1 >= len(words) or not words[index + 1].isdigit() or int(words[index + 1]) < 1:
            raise ReportError("--jobs needs a count of 1 or more")
        jobs = int(words[index + 1])
        del words[index:index + 2]
    if len(words) > 1 or any(word.startswith("-") for word in words):
        raise ReportError("usage: python3 crossings/report.py [--jobs N] [--written] [SIGNOFF]")
    return (words[0] if words else "signoff"), jobs, again


if __name__ == "__main__":
    try:
        sys.exit(main(*arguments(sys.argv[1:])))
    except ReportError as error:
        sys.exit(f"crossings: {error}")
