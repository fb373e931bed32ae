import math
import numbers
import re
from pathlib import Path

import numpy as np

from hemcurve import design


class ReadingError(ValueError):
    pass


class WrdataError(ValueError):
    pass


# plain decimal or exponent form, as ngspice prints it
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_ASSIGNMENT = re.compile(r"^\s*(?:([^=\s][^=]*?)\s*=\s*)?(\S+)\s*$")


def parse_number(text):
    if not isinstance(text, str):
        raise ReadingError(f"expected a number as text, got {text!r}")
    token = text.strip()
    if not _NUMBER.fullmatch(token):
        raise ReadingError(f"unreadable number {text!r}")
    value = float(token)
    if not math.isfinite(value):
        raise ReadingError(f"number {text!r} overflows a float")
    return value


def read_volts(reading, *, minimum=None, maximum=None):
    minimum = design.READING_MIN_V if minimum is None else minimum
    maximum = design.READING_MAX_V if maximum is None else maximum

    if isinstance(reading, bool):
        raise ReadingError(f"reading {reading!r} is not a voltage")
    if isinstance(reading, numbers.Real):
        volts = float(reading)
        if not math.isfinite(volts):
            raise ReadingError(f"reading {reading!r} is not a finite voltage")
    elif isinstance(reading, str):
        if not reading.strip():
            raise ReadingError("empty reading")
        match = _ASSIGNMENT.match(reading)
        if match is None:
            raise ReadingError(f"unreadable reading {reading!r}")
        try:
            volts = parse_number(match.group(2))
        except ReadingError:
            raise ReadingError(f"garbled number in reading {reading!r}") from None
    else:
        raise ReadingError(f"reading {reading!r} is neither text nor a number")

    if not minimum <= volts <= maximum:
        raise ReadingError(
            f"reading {reading!r} gives {volts:.6g} V, outside the plausible "
            f"range {minimum:g} V to {maximum:g} V"
        )
    return volts


def read_wrdata(path, *, vectors=None, complex_data=False):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WrdataError(f"wrdata file {path} not found") from None
    except OSError as error:
        raise WrdataError(f"wrdata file {path} cannot be read: {error}") from None

    # ngspice writes a complex vector as x, real, imaginary, and the reader
    # cannot tell that from real pairs, so the caller must say which it is
    group = 3 if complex_data else 2
    layout = "x, real, imaginary triples" if complex_data else "x, y pairs"

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        if width is None:
            width = len(fields)
            if width % group:
                raise WrdataError(
                    f"{path}:{number}: {width} columns, expected {layout}"
                )
        elif len(fields) != width:
            raise WrdataError(
                f"{path}:{number}: {len(fields)} columns, expected {width}"
            )

        try:
            rows.append([parse_number(field) for field in fields])
        except ReadingError as error:
            raise WrdataError(f"{path}:{number}: {error}") from None

    if not rows:
        raise WrdataError(f"wrdata file {path} holds no data")

    table = np.array(rows, dtype=float)
    if complex_data:
        pairs = [
            (table[:, i], table[:, i + 1] + 1j * table[:, i + 2])
            for i in range(0, width, 3)
        ]
    else:
        pairs = [(table[:, i], table[:, i + 1]) for i in range(0, width, 2)]
    if vectors is not None and len(pairs) != vectors:
        raise WrdataError(
            f"wrdata file {path} holds {len(pairs)} vectors, expected {vectors}"
        )
    return pairs


def read_log(path, names=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadingError(f"log file {path} not found") from None
    except OSError as error:
        raise ReadingError(f"log file {path} cannot be read: {error}") from None
    return parse_log(text, names)


def parse_log(text, names=None):
    wanted = None if names is None else [name.lower() for name in names]
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "=" not in line:
            continue
        name, _, rest = line.partition("=")
        name = name.strip().lower()
        if not name or (wanted is not None and name not in wanted):
            continue

        # ngspice can follow a measure with extra fields (at=, targ=), so only
        # the first token after the equals sign is the value
        fields = rest.split()
        try:
            if not fields:
                raise ReadingError("no value")
            value = parse_number(fields[0])
        except ReadingError:
            if wanted is None:
                continue
            raise ReadingError(
                f"log line {number}: garbled value for {name!r}: {line.strip()!r}"
            ) from None

        if wanted is not None and name in found and found[name] != value:
            raise ReadingError(
                f"log line {number}: {name!r} given twice, "
                f"{found[name]:g} and {value:g}"
            )
        found[name] = value

    if wanted is not None:
        missing = [name for name in wanted if name not in found]
        if missing:
            raise ReadingError(f"log has no value for {', '.join(missing)}")
    return found
