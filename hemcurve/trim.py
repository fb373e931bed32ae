import math
import numbers

from hemcurve import design
from hemcurve.reading import read_volts


class TrimRangeError(ValueError):
    def __init__(self, message, code=None):
        super().__init__(message)
        self.code = code


def _constants(target, lsb, ptat, code_min, code_max):
    return (
        design.TARGET_V if target is None else target,
        design.LSB_V if lsb is None else lsb,
        design.PTAT_V if ptat is None else ptat,
        design.CODE_MIN if code_min is None else code_min,
        design.CODE_MAX if code_max is None else code_max,
    )


def step_factor(vbg_untrimmed, *, target=None, ptat=None):
    target = design.TARGET_V if target is None else target
    ptat = design.PTAT_V if ptat is None else ptat
    error = read_volts(vbg_untrimmed) - target

    # the whole untrimmed error is put down to the ptat current
    factor = 1.0 + error / ptat
    if factor <= 0.0:
        raise ValueError(
            f"untrimmed error of {error:.6g} V implies a ptat current of "
            f"{factor:.3g} times nominal"
        )
    return factor


def actual_lsb(vbg_untrimmed, *, target=None, lsb=None, ptat=None):
    lsb = design.LSB_V if lsb is None else lsb
    return lsb * step_factor(vbg_untrimmed, target=target, ptat=ptat)


def trim_code(
    vbg_untrimmed,
    *,
    target=None,
    lsb=None,
    ptat=None,
    code_min=None,
    code_max=None,
    step_correction=True,
):
    target, lsb, ptat, code_min, code_max = _constants(
        target, lsb, ptat, code_min, code_max
    )
    volts = read_volts(vbg_untrimmed)
    error = volts - target
    if step_correction:
        step = actual_lsb(volts, target=target, lsb=lsb, ptat=ptat)
    else:
        step = lsb

    exact = -error / step
    code = math.floor(exact + 0.5)

    # an ideal code up to half a step past either end still trims to within
    # half a step, so it is clipped rather than refused
    if exact < code_min - 0.5 or exact > code_max + 0.5:
        raise TrimRangeError(
            f"untrimmed VBG of {volts:.6g} V needs code {code}, outside "
            f"{code_min}..{code_max}",
            code=code,
        )
    return min(max(code, code_min), code_max)


def trimmed_vbg(vbg_untrimmed, code, *, target=None, lsb=None, ptat=None):
    volts = read_volts(vbg_untrimmed)
    return volts + code * actual_lsb(volts, target=target, lsb=lsb, ptat=ptat)


def _width(code_min, code_max):
    width = (code_max - code_min + 1).bit_length() - 1
    half = 1 << max(width - 1, 0)
    if width < 1 or code_min != -half or code_max != half - 1:
        raise ValueError(
            f"codes {code_min}..{code_max} are not a two's complement range"
        )
    return width


def code_to_bits(code, *, code_min=None, code_max=None):
    code_min = design.CODE_MIN if code_min is None else code_min
    code_max = design.CODE_MAX if code_max is None else code_max
    width = _width(code_min, code_max)

    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimRangeError(f"code {code!r} is not an integer")
    code = int(code)
    if not code_min <= code <= code_max:
        raise TrimRangeError(
            f"code {code} is outside {code_min}..{code_max}", code=code
        )

    word = code & ((1 << width) - 1)
    return [(word >> i) & 1 for i in range(width)]


def bits_to_code(bits, *, code_min=None, code_max=None):
    code_min = design.CODE_MIN if code_min is None else code_min
    code_max = design.CODE_MAX if code_max is None else code_max
    width = _width(code_min, code_max)

    bits = list(bits)
    if len(bits) != width:
        raise TrimRangeError(f"expected {width} bits, got {len(bits)}: {bits!r}")
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise TrimRangeError(f"bits must be 0 or 1, got {bits!r}")

    word = sum(int(bit) << i for i, bit in enumerate(bits))
    if word >> (width - 1):
        word -= 1 << width
    return word
