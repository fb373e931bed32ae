"""Magic's extraction of the drawn core with selft=0 on every npn13G2, as the schematic cells have it.

The extraction keeps no instance parameter but nx, so the kit's default of selft=1 would run the
drawn core's 256 units with self-heating while every schematic npn runs without it."""
import re
import sys
from pathlib import Path

NPN = re.compile(r"^(x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13g2\b)(.*)$", re.I)


class ExtractionError(ValueError):
    pass


def without_self_heating(text):
    lines, count = [], 0
    for line in text.splitlines():
        found = NPN.match(line)
        if found:
            if re.search(r"\bselft\s*=", found[2], re.I):
                raise ExtractionError(f"npn already carries selft: {line.strip()}")
            line = f"{found[1]}{found[2]} selft=0"
            count += 1
        lines.append(line)
    if not count:
        raise ExtractionError("no npn13G2 instance in the extracted netlist")
    return "\n".join(lines) + "\n", count


def main(source, target):
    source = Path(source)
    if not source.is_file():
        raise ExtractionError(f"missing extracted netlist {source}")
    text, count = without_self_heating(source.read_text())
    Path(target).write_text(f"* written by layout/selft.py from {source.name}\n" + text)
    print(f"{count} npn13G2 units set to selft=0")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: selft.py EXTRACTED OUTPUT")
    try:
        main(*sys.argv[1:])
    except ExtractionError as error:
        sys.exit(f"selft: {error}")
