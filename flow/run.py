import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/hemcurve_tap/base"
CORNERS = ("slow", "fast")

# the flow's own report keeps six digits
REPORT_TOLERANCE_NS = 0.005

_SLACK = re.compile(r"^slack (\w+) (setup|hold) (\S+)$", re.M)


class FlowError(RuntimeError):
    pass


def tools():
    missing = [tool for tool in ("make", "yosys", "openroad") if not shutil.which(tool)]
    if missing:
        raise FlowError(f"not on this machine: {', '.join(missing)}")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def make(home, targets, log):
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2",
               *targets]
    try:
        done = subprocess.run(command, cwd=WORK, capture_output=True, text=True)
    except FileNotFoundError:
        raise FlowError("make not found") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().split("\n")[-15:])
        raise FlowError(f"make {' '.join(targets) or 'flow'} exited with {done.returncode} (see {log})\n{tail}")
    return done.stdout


def liberty(home):
    text = make(home, [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], WORK / "liberty.log")
    files = {}
    for corner in CORNERS:
        found = re.search(rf"^{corner.upper()}_LIB_FILES: *(.*)$", text, re.M)
        paths = found[1].split() if found else []
        if not paths or not all(Path(path).is_file() for path in paths):
            raise FlowError(f"no liberty files for the {corner} corner")
        files[corner] = paths
    return files


def required(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def slacks_from(output):
    """Setup and hold slack of each corner in ns, from the lines the timing script prints in seconds."""
    slacks = {}
    for corner, check, value in _SLACK.findall(output):
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"garbled {check} slack at {corner}: {value!r}") from None
        # an unconstrained corner reports a huge slack, so anything past a microsecond is refused
        if not math.isfinite(seconds) or abs(seconds) > 1e-6:
            raise FlowError(f"{check} slack at {corner} is {value} s, no constrained path")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at {corner} printed twice")
        slacks[corner, check] = seconds * 1e9
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack printed for {', '.join(missing)}")
    return slacks


def corner_slacks(files, results):
    lines = [f"define_corners {' '.join(CORNERS)}"]
    lines += [f"read_liberty -corner {corner} {path}" for corner in CORNERS for path in files[corner]]
    lines += [f"read_db {required(results / '6_final.odb')}", f"read_sdc {required(results / '6_final.sdc')}",
              f"read_spef {required(results / '6_final.spef')}"]
    for corner in CORNERS:
        lines += [f'puts "slack {corner} setup [sta::worst_slack_scene {corner} max]"',
                  f'puts "slack {corner} hold [sta::worst_slack_scene {corner} min]"']
    script = WORK / "corner_slacks.tcl"
    script.write_text("\n".join(lines) + "\n")

    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], cwd=WORK,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise FlowError("openroad not found") from None
    output = done.stdout + done.stderr
    (WORK / "corner_slacks.log").write_text(output)
    if done.returncode or re.search(r"^\[?ERROR|^Error", output, re.M):
        raise FlowError(f"the corner timing failed (see {WORK / 'corner_slacks.log'})")

    return slacks_from(output)


def metric(path, key):
    try:
        value = json.loads(required(path).read_text())[key]
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise FlowError(f"{path} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def main():
    home = tools()

    # every run starts from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    if WORK.exists():
        raise FlowError(f"could not empty {WORK}")
    WORK.mkdir(parents=True)

    make(home, [], WORK / "flow.log")
    files = liberty(home)
    logs = WORK / "logs" / DESIGN
    slacks = corner_slacks(files, WORK / "results" / DESIGN)

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"router violations read as {violations!r}")
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)

    # the flow's own figures come from the same database and must agree
    for check, worst in (("setup", setup), ("hold", hold)):
        flow_figure = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(flow_figure - worst) > REPORT_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {worst:.4f} ns differs from the flow's report, {flow_figure:.4f} ns")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'hold']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {int(violations)}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
