"""Writes doc/studies.rst from the folders of the make targets of the design studies."""
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

from hemcurve import margins
from hemcurve.reading import ReadingError, read_wrdata

STUDIES = Path("build/studies")
DOC = Path("doc/studies.rst")
STUDY_CONFIG = Path("analysis/hemcurve.toml")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIGNOFF_CORNERS = ("typical", "slow_cold", "fast_hot")
SPLIT_CORNERS = ("typical", "slow_cold", "fast_hot", "mos_ss", "mos_ff", "res_wcs", "res_bcs", "hbt_wcs", "hbt_bcs",
                 "vdd_low", "vdd_high")


class StudyError(RuntimeError):
    pass


# why a run gave no figures, by (folder, run)
REASONS = {}


def runs(folder, bench, target):
    """Figures of every run of a bench, by run name; a run without figures maps to None."""
    base = STUDIES / folder / "spec" / bench
    if not base.is_dir():
        raise StudyError(f"{base} is missing: run make {target} first")
    found = {}
    for run in sorted(base.iterdir()):
        log = run / "command.log"
        figures = {}
        if log.is_file():
            for line in log.read_text().split("\n"):
                if line.startswith("sweep: "):
                    figures["sweep"] = ",".join(line[len("sweep: "):].split(",")[:2])
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        raise StudyError(f"{log}: garbled figure {line.strip()!r}") from None
        if not any(isinstance(value, float) for value in figures.values()):
            REASONS[(folder, run.name)] = _reason(log)
            figures = None
        found[run.name] = figures
    if not found:
        raise StudyError(f"{base} holds no runs")
    return found


def _reason(log):
    """The bench's own message, shortened to its cause."""
    if not log.is_file():
        return "no log"
    lines = [line.strip() for line in log.read_text().split("\n") if line.strip()]
    if not lines:
        return "empty log"
    return re.sub(r"\s*\(see [^)]*\)", "", lines[-1])


def samples(found, corner):
    return {name: figures for name, figures in found.items() if name.startswith(f"{corner}_sample_")}


def spread(values, scale=1.0, digits=2):
    """Mean and sigma as text, or blanks where there are too few values."""
    if len(values) < 2:
        return "", ""
    return f"{statistics.mean(values) * scale:.{digits}f}", f"{statistics.stdev(values) * scale:.{digits}f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def failed(group, folder=None):
    """Seeds without figures, with the reason where the folder is given."""
    seeds = []
    for name, figures in group.items():
        if figures is None:
            seed = name.split("_sample_")[-1]
            seeds.append(f"{seed} ({REASONS.get((folder, name), 'no figures')})" if folder else seed)
    return seeds


def methods():
    found = runs("drift-methods", "drift_methods", "drift-methods")
    rows = []
    for corner in SIGNOFF_CORNERS:
        figures = found.get(corner)
        if figures is None or "sweep_difference_uv" not in figures:
            reason = REASONS.get(("drift-methods", corner)) or (figures or {}).get("sweep", "no dc walk")
            rows.append([corner, f"no figures ({reason})", "", "", ""])
            continue
        rows.append([corner, f"{figures['sweep_difference_uv']:.2f}", f"{figures['worst_temperature_c']:g}",
                     f"{figures['drift_powered_ppm']:.3f}", f"{figures['drift_tracked_ppm']:.3f}"])
    coarse = runs("drift-methods-samples", "drift_methods", "drift-methods")
    changes = [figures["coarse_change_ppm"] for figures in samples(coarse, "typical").values() if figures]
    text = METHODS + table(["corner", "largest difference (uV)", "at (C)", "drift, power-up grid (ppm/C)",
                  "drift, dc walk (ppm/C)"], rows)
    if changes:
        text += (f"\nOver {len(changes)} of {len(samples(coarse, 'typical'))} mismatch seeds at typical "
                 f"(``--samples 10``), the drift on the 1 C dc walk less the drift on its 15 C subset, the grid of "
                 f"the mismatch samples, ran from {min(changes):.3f} to {max(changes):.3f} ppm/C against the "
                 f"0.5 ppm/C allowed.")
    else:
        text += "\nNo mismatch seed at typical gave figures."
    missing = failed(samples(coarse, "typical"), "drift-methods-samples")
    if missing:
        text += f" Seeds without figures: {', '.join(missing)}."
    return text + "\n"


def trim_extremes():
    found = runs("trim-extremes", "trim", "trim-extremes")
    rows = []
    for corner in ("slow_cold", "fast_hot"):
        group = samples(found, corner)
        good = [figures for figures in group.values() if figures]
        untrimmed = [figures["vbg_untrimmed_v"] for figures in good]
        reach = [figures["reach_margin_pct"] for figures in good]
        codes = [int(figures["trim_code"]) for figures in good]
        if len(good) < 2:
            rows.append([corner, f"{len(good)} of {len(group)}", "", "", "", "", "", ""])
            continue
        rows.append([corner, f"{len(good)} of {len(group)}", f"{statistics.mean(untrimmed):.5f}",
                     f"{statistics.stdev(untrimmed) * 1e3:.2f}", f"{statistics.mean(reach) - 3 * statistics.stdev(reach):.3f}",
                     f"{max(figures['step_pct'] for figures in good):.4f}",
                     f"{max(figures['residual_pct'] for figures in good):.4f}", f"{min(codes)} to {max(codes)}"])
    return TRIM + table(["corner", "runs with figures", "untrimmed mean (V)", "untrimmed sigma (mV)",
                  "reach margin, mean less 3 sigma (%)", "worst step (%)", "worst residual (%)", "codes"], rows)


def split():
    found = runs("corner-split", "drift", "corner-split")
    spreads = runs("corner-spread", "spread", "corner-split")
    rows = []
    for corner in SPLIT_CORNERS:
        figures = found.get(corner)
        group = [figures for figures in samples(spreads, corner).values() if figures]
        sigma = spread([item["vbg_trim_v"] for item in group], 1e3)[1]
        if figures is None:
            rows.append([corner, "failed", "", "", "", "", sigma])
            continue
        rows.append([corner, f"{figures['vbg_untrimmed_v']:.5f}", f"{int(figures['trim_code'])}",
                     f"{figures['slope_uv_per_c']:.2f}", f"{figures['drift_ppm']:.2f}", figures.get("sweep", ""), sigma])
    return SPLIT + table(["corner", "untrimmed VBG (V)", "code", "slope after trim (uV/C)", "drift (ppm/C)", "sweep",
                  "untrimmed sigma, 10 seeds (mV)"], rows)


METHODS = """\
``make drift-methods`` runs the drift_methods bench of analysis/hemcurve.toml. At each corner it compares
the dc walk of the drift bench (1 C steps from the settled 27 C power-up) with a fresh power-up at every
5 C point, after the same trim. The sweep_agreement row allows 10 uV.

"""

TRIM = """\
``make trim-extremes`` runs the trim bench over 10 mismatch seeds other than CI's (``--seed 2``) at slow_cold
and fast_hot.

"""

SPLIT = """\
``make corner-split`` runs the drift bench with one corner section changed at a time from typical
(analysis/hemcurve.toml), and the spread bench (VBG at code 0 after a power-up) over 10 seeds other than
CI's at the corners that move most.

"""

DRIFT = """\
``make drift-mismatch`` runs the drift bench over 30 mismatch seeds (CI's set) at each sign-off corner, one
folder a corner (build/studies/drift-mismatch-CORNER, and ``DRIFT_CORNERS=slow_cold`` runs one corner alone).
Every power-up is read once vbg and vref have settled, and every sample walks temperature in 1 C dc steps
where the walk converges. The vbg columns give the drift of vbg after its one trim at 27 C, the vref columns
the drift of vref after the same trim. The run column names the folder that each row was written from, or
the earlier run that a row was kept from.

"""

DRIFT_HEADER = ["corner", "run", "runs with figures", "vbg least (ppm/C)", "vbg mean (ppm/C)", "vbg worst (ppm/C)",
                "vbg slope (uV/C)", "vbg seeds over 30 ppm/C", "vref least (ppm/C)", "vref mean (ppm/C)",
                "vref worst (ppm/C)", "vref seeds over 30 ppm/C", "seeds without figures"]
DRIFT_LIMIT_PPM = 30

RAMPS = """\
``make ramps`` runs the start-up bench from supply ramps other than the specification's 10 us, as the
startup_ramp benches of analysis/hemcurve.toml: 100 us and 1 ms at slow_cold, where vref settles slowest, and
1 us at fast_hot, where a fast ramp lifts vbg and the npn collectors most. Each runs the bench's four loads
on vref (0 and 10 uA with 10 and 50 pF) and gives the worst of them. vref's overshoot is its highest point
above its settled value (its value 140 us after the ramp) at any time, and its error the largest excursion
from the settled value from 50 us after the ramp on. Project rows in analysis/hemcurve.toml hold the
overshoot to 0.5 % and the npn VCE to 1.5 V at the corner named. These rows are outside CI, because the
specification's start-up row and the vref_overshoot row are judged at the 10 us ramp alone. vbg's peak is
read from the no-load, 50 pF case.

"""

RAMP_STEPS = """
The 1 ms ramp runs at a 1 us step limit, ten times the bench's own, and the 1 us ramp at the bench's own
100 ns. ``make ramp-step`` runs the two once more at 100 ns and 20 ns (the startup_ramp_1ms_fine and
startup_ramp_1us_fine benches, whose rows hold the overshoot alone):

"""

RAMP_BENCHES = ("startup_ramp_100us", "startup_ramp_1ms", "startup_ramp_1us")
RAMP_STEP_BENCHES = ("startup_ramp_1ms_fine", "startup_ramp_1us_fine")
RAMP_HEADER = ["ramp", "corner", "step limit", "vref overshoot (%)", "at", "vref error from 50 us after the ramp (%)",
               "at", "vbg peak above settled (%)", "vbg peak at (us)", "largest npn VCE (V)", "npn, at", "rows"]
RAMP_LINE = re.compile(r"^ramp (\S+) us, step limit (\S+) ns$", re.M)


def read_table(text):
    """Rows of the first list-table in an rst text as dicts by header, in the layout that table() writes."""
    rows, row = [], None
    for line in text.split("\n"):
        if line.startswith("   * - "):
            row = [line[len("   * - "):].strip()]
            rows.append(row)
        elif line.startswith("     - ") or line.rstrip() == "     -":
            if row is None:
                raise StudyError(f"table cell outside a row: {line!r}")
            row.append(line[len("     - "):].strip())
        elif rows and line.strip() and not line.startswith("   "):
            break
    if not rows:
        raise StudyError("no table found")
    header, *body = rows
    for cells in body:
        if len(cells) != len(header):
            raise StudyError(f"table row {cells[0]!r} has {len(cells)} cells, the header {len(header)}")
    return [dict(zip(header, cells)) for cells in body]


def drift_row(corner, group, folder):
    good = {name: figures for name, figures in group.items() if figures}
    missing = ", ".join(failed(group, folder)) or "none"
    if not good:
        return [corner, folder, f"0 of {len(group)}"] + [""] * (len(DRIFT_HEADER) - 4) + [missing]

    def figures(name):
        values = {seed.split("_sample_")[-1]: item[name] for seed, item in good.items()}
        over = [seed for seed, value in values.items() if value > DRIFT_LIMIT_PPM]
        return [f"{min(values.values()):.2f}", f"{statistics.mean(values.values()):.2f}", f"{max(values.values()):.2f}"], \
            ", ".join(over) if over else "none"

    vbg, vbg_over = figures("drift_ppm")
    vref, vref_over = figures("vref_drift_ppm")
    slopes = [item["slope_uv_per_c"] for item in good.values()]
    return [corner, folder, f"{len(good)} of {len(group)}", *vbg, f"{min(slopes):.1f} to {max(slopes):.1f}", vbg_over,
            *vref, vref_over, missing]


def drift_mismatch(kept=""):
    """The drift table from each corner's folder, a corner without one kept as it stands in the page."""
    earlier = {row["corner"]: row for row in read_table(kept)} if kept else {}
    rows = []
    for corner in SIGNOFF_CORNERS:
        folder = f"drift-mismatch-{corner}"
        if (STUDIES / folder).is_dir():
            rows.append(drift_row(corner, samples(runs(folder, "drift", "drift-mismatch"), corner), folder))
        elif corner in earlier:
            rows.append([earlier[corner].get(name, "") for name in DRIFT_HEADER])
    if not rows:
        raise StudyError(f"no folder drift-mismatch-CORNER in {STUDIES}: run make drift-mismatch first")
    return DRIFT + table(DRIFT_HEADER, rows)


def study_rows(config=STUDY_CONFIG):
    """The project rows of the study configuration, by figure."""
    return {row["figure"]: row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}


def labelled(log, label):
    """The text after 'label: ' in a bench's log."""
    found = re.findall(rf"^{re.escape(label)}: (.+)$", log, re.M)
    if not found:
        raise StudyError(f"no line '{label}: ...' in the log")
    return found[-1].strip()


def vbg_peak(path):
    """vbg's highest point above its last value, in %, and its time in us, from the start-up's wrdata file."""
    try:
        (time, vbg), _, _ = read_wrdata(path, vectors=3)
    except (ReadingError, ValueError) as error:
        raise StudyError(str(error)) from None
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise StudyError(f"{path}: time is not a rising run of points")
    index = int(np.argmax(vbg))
    try:
        return margins.overshoot_pct(vbg[-1], vbg[index]), time[index] * 1e6
    except margins.MarginError as error:
        raise StudyError(f"{path}: {error}") from None


def duration(seconds):
    """A time in the unit that suits it, as 100 ns, 1 us or 1 ms."""
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale * 0.999:
            return f"{seconds / scale:.4g} {unit}"
    raise StudyError(f"a time of {seconds:g} s is shorter than 1 ns")


def load_text(case):
    """A load case of the start-up bench, load10_cap50, as 10 uA, 50 pF."""
    found = re.fullmatch(r"load(\d+)_cap(\d+)", case)
    if not found:
        raise StudyError(f"{case!r} is no load case")
    return f"{found[1]} uA, {found[2]} pF"


def ramp_row(bench, corner, path, rows):
    """One row of the ramps table from a run folder of a startup_ramp bench, and its misses as text."""
    log_path = path / "command.log"
    log = log_path.read_text() if log_path.is_file() else ""
    timing = RAMP_LINE.search(log)
    figures = {}
    for line in log.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = match[2]
    needed = ("vref_overshoot_pct", "vref_error_pct", "vce_max_v")
    if not timing or any(name not in figures for name in needed):
        reason = f"{bench} at {corner} gave no figures ({_reason(log_path)})"
        return [bench, corner, "", f"no figures ({_reason(log_path)})"] + [""] * (len(RAMP_HEADER) - 4), [reason]
    try:
        values = {name: float(figures[name]) for name in needed}
        ramp, step = float(timing[1]) * 1e-6, float(timing[2]) * 1e-9
    except ValueError:
        raise StudyError(f"{log_path}: garbled figure among {', '.join(needed)} or the timing line") from None
    peak, peak_at = vbg_peak(path / "startup.data")
    judged, misses = [], []
    for name, unit in (("vref_overshoot_pct", "%"), ("vce_max_v", "V")):
        row = rows.get(f"{bench}.{name}")
        if not row:
            continue
        met = values[name] <= row["max"]
        judged.append(f"{row['name']} {'met' if met else 'missed'}")
        if not met:
            misses.append(f"{row['name']} ({values[name]:.3f} {unit} against at most {row['max']:g} {unit} "
                          f"at the {duration(ramp)} ramp at {corner})")
    vce_device, _, vce_case = labelled(log, "highest vce").partition(" at ")
    cells = [duration(ramp), corner, duration(step), f"{values['vref_overshoot_pct']:.3f}",
             load_text(labelled(log, "worst overshoot case")), f"{values['vref_error_pct']:.4f}",
             load_text(labelled(log, "worst vref case")), f"{peak:.2f}", f"{peak_at:.1f}", f"{values['vce_max_v']:.3f}",
             f"{vce_device}, {load_text(vce_case)}", ", ".join(judged) or "none"]
    return cells, misses


def ramp_runs(folder, benches):
    base = STUDIES / folder / "spec"
    found = []
    for bench in benches:
        if (base / bench).is_dir():
            found += [(bench, path.name, path) for path in sorted((base / bench).iterdir()) if path.is_dir()]
    return found


def ramp_table(found, rows):
    results = [ramp_row(bench, corner, path, rows) for bench, corner, path in found]
    return table(RAMP_HEADER, [cells for cells, _ in results]), [miss for _, misses in results for miss in misses]


def step_changes(coarse, fine, rows):
    """A sentence on how the finer step limit moves the overshoot and the npn VCE of each ramp run at both."""
    cells = {(bench.removesuffix("_fine"), corner): ramp_row(bench, corner, path, rows)[0] for bench, corner, path in fine}
    changes = []
    for bench, corner, path in coarse:
        if (bench, corner) in cells:
            first, second = ramp_row(bench, corner, path, rows)[0], cells[bench, corner]
            if first[2] and second[2]:
                changes.append(f"at the {first[0]} ramp from {first[3]} to {second[3]} % of overshoot and from "
                               f"{first[9]} to {second[9]} V of npn VCE ({first[2]} against {second[2]})")
    return f"\nThe finer limit moves the figures {' and '.join(changes)}.\n" if changes else ""


def ramps():
    rows = study_rows()
    found = ramp_runs("ramps", RAMP_BENCHES)
    if not found:
        raise StudyError(f"{STUDIES}/ramps holds no runs: run make ramps first")
    main, misses = ramp_table(found, rows)
    text = RAMPS + main
    fine = ramp_runs("ramp-step", RAMP_STEP_BENCHES)
    if fine:
        compared, fine_misses = ramp_table(fine, rows)
        misses += fine_misses
        text += RAMP_STEPS + compared + step_changes(found, fine, rows)
    if misses:
        text += "\nMissed:\n\n" + "".join(f"- {miss}\n" for miss in misses)
    else:
        text += "\nEvery row of these runs was met.\n"
    return text + "\n"


SECTIONS = {
    "methods": ("Drift sweep methods", methods),
    "trim": ("Trim at the extreme corners", trim_extremes),
    "drift": ("Drift under mismatch", drift_mismatch),
    "split": ("Corner split", split),
    "ramps": ("Start-up at other supply ramps", ramps),
}

INTRO = """\
Studies
=======

These runs are made outside CI, each by a make target, on the extracted netlist of the drawn core and the
schematic netlists of the other cells. This page is written by analysis/studies.py from their folders under
build/studies. The script writes the sections named on its command line (every section by default) and keeps
the others as they stand, so sections can come from different versions of the circuit, and each says which
runs it was written from. The mismatch breakdown by device group has a page of its own.

"""


def page_sections(text):
    """Bodies of the page's sections by heading, in order."""
    parts = re.split(r"^(.+)\n-{3,}\n", text, flags=re.M)
    return {heading.strip(): body.strip("\n") + "\n" for heading, body in zip(parts[1::2], parts[2::2])}


def write(chosen, old_page):
    kept = page_sections(old_page)
    text = INTRO
    for key, (heading, write_section) in SECTIONS.items():
        if key in chosen:
            body = write_section(kept.get(heading, "")) if key == "drift" else write_section()
        elif heading in kept:
            body = kept[heading]
        else:
            continue
        text += f"{heading}\n{'-' * len(heading)}\n\n{body.rstrip()}\n\n"
    return text.rstrip() + "\n"


def main(arguments):
    chosen = arguments or list(SECTIONS)
    if unknown := [name for name in chosen if name not in SECTIONS]:
        print(f"studies: no section {', '.join(unknown)}; sections are {', '.join(SECTIONS)}", file=sys.stderr)
        return 1
    try:
        text = write(chosen, DOC.read_text() if DOC.is_file() else "")
    except StudyError as error:
        print(f"studies: {error}", file=sys.stderr)
        return 1
    DOC.write_text(text)
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
