import re
import subprocess
import sys

BENCHES = ["system", "startup", "headroom", "psrr", "loop", "mux", "trim", "drift"]
ROW = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the (\w+))?: (.*)$")


def main(config, corner):
    done = subprocess.run(["signoff", "sim", config, *BENCHES, "--corner", corner, "--samples", "0", "-j", "4"],
                          capture_output=True, text=True)
    rows = [match.groups() for match in map(ROW.match, done.stdout.splitlines()) if match]
    failed = [] if rows else [(done.stdout + done.stderr).strip()[-400:] or "no output"]

    print(f"signoff sim at {corner}, mismatch rows left out; only signoff run signs off")
    print(f"| row | verdict | source | figure at {corner} |")
    print("|---|---|---|---|")
    for row, verdict, source, figure in rows:
        print(f"| {row} | {verdict} | {source or ''} | {figure} |")
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m hemcurve.results CONFIG CORNER")
    sys.exit(main(*sys.argv[1:]))
