"""Writes doc/studies.rst from the folders of the make targets of the design studies."""
import re
import statistics
import sys
from pathlib import Path

STUDIES = Path("build/studies")
DOC = Path("doc/studies.rst")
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
    text = table(["corner", "largest difference (uV)", "at (C)", "drift, power-up grid (ppm/C)",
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
    return table(["corner", "runs with figures", "untrimmed mean (V)", "untrimmed sigma (mV)",
                  "reach margin, mean less 3 sigma (%)", "worst step (%)", "worst residual (%)", "codes"], rows)


def drift_mismatch():
    found = runs("drift-mismatch", "drift", "drift-mismatch")
    rows = []
    for corner in SIGNOFF_CORNERS:
        group = samples(found, corner)
        good = {name: figures for name, figures in group.items() if figures}
        drifts = [figures["drift_ppm"] for figures in good.values()]
        slopes = [figures["slope_uv_per_c"] for figures in good.values()]
        over = [name.split("_sample_")[-1] for name, figures in good.items() if figures["drift_ppm"] > 30]
        if not drifts:
            rows.append([corner, f"0 of {len(group)}", "", "", "", "", "", ", ".join(failed(group, "drift-mismatch"))])
            continue
        rows.append([corner, f"{len(good)} of {len(group)}", f"{min(drifts):.2f}", f"{statistics.mean(drifts):.2f}",
                     f"{max(drifts):.2f}", f"{min(slopes):.1f} to {max(slopes):.1f}",
                     ", ".join(over) if over else "none", ", ".join(failed(group, "drift-mismatch")) or "none"])
    return table(["corner", "runs with figures", "least (ppm/C)", "mean (ppm/C)", "worst (ppm/C)", "slope (uV/C)",
                  "seeds over 30 ppm/C", "seeds without figures"], rows)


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
    return table(["corner", "untrimmed VBG (V)", "code", "slope after trim (uV/C)", "drift (ppm/C)", "sweep",
                  "untrimmed sigma, 10 seeds (mV)"], rows)


PAGE = """\
Studies
=======

These runs are made outside CI, each by a make target, on the extracted netlist of the drawn core and the
schematic netlists of the other five cells. This page is written by analysis/studies.py from their folders
under build/studies. The mismatch breakdown by device group has a page of its own.

Drift sweep methods
-------------------

``make drift-methods`` runs the drift_methods bench of analysis/hemcurve.toml. At each corner it compares
the dc walk of the drift bench (1 C steps from the settled 27 C power-up) with a fresh power-up at every
5 C point, after the same trim. The sweep_agreement row allows 10 uV.

{methods}
Trim at the extreme corners
---------------------------

``make trim-extremes`` runs the trim bench over 10 mismatch seeds other than CI's (``--seed 2``) at slow_cold
and fast_hot.

{trim}
Drift under mismatch
--------------------

``make drift-mismatch`` runs the drift bench over 30 mismatch seeds (CI's set) at each sign-off corner.

{drift}
Corner split
------------

``make corner-split`` runs the drift bench with one corner section changed at a time from typical
(analysis/hemcurve.toml), and the spread bench (VBG at code 0 after a power-up) over 10 seeds other than
CI's at the corners that move most.

{split}"""


def main():
    try:
        text = PAGE.format(methods=methods(), trim=trim_extremes(), drift=drift_mismatch(), split=split())
    except StudyError as error:
        print(f"studies: {error}", file=sys.stderr)
        return 1
    DOC.write_text(text)
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
