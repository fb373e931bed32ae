import os
import re
import subprocess
from pathlib import Path

from hemcurve.simulate import SimulationError, command

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "hemcurve_tap.sv"
BENCHES = {"bench": ROOT / "tb" / "hemcurve_tap_tb.sv", "reset": ROOT / "tb" / "hemcurve_tap_reset_tb.sv"}
COUNTS = ("failures", "unknown_outputs")

_CRASH = re.compile(r"^\s*(vvp error|error|fatal|internal error)\b", re.I | re.M)


def counts(log):
    """Each count printed exactly once as 'name = N'; a missing, repeated or garbled line raises."""
    found = {}
    for name in COUNTS:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", log, re.M)
        if not lines:
            raise SimulationError(f"no {name} line")
        if len(lines) > 1:
            raise SimulationError(f"{name} printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"garbled {name} line: {value!r}")
        found[name] = int(value)
    return found


def run(arguments, folder):
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{arguments[0]} not found") from None
    output = done.stdout + done.stderr
    crash = _CRASH.search(output)
    if done.returncode or crash:
        reason = crash[0].strip() if crash else f"exit code {done.returncode}"
        raise SimulationError(f"{' '.join(arguments)}: {reason}\n{output.strip()}")
    return output


def simulate(name, bench, folder):
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(DESIGN), str(bench)], folder)
    log = run(["vvp", "-n", str(binary)], folder)
    (folder / f"{name}.log").write_text(log)
    return counts(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(COUNTS, 0)
    for name, bench in BENCHES.items():
        found = simulate(name, bench, folder)
        for key in COUNTS:
            print(f"{name}_{key} = {found[key]}")
            totals[key] += found[key]

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    command("logic", main)
