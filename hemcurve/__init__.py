from hemcurve import design
from hemcurve.measure import (
    MeasureError,
    box_drift_ppm,
    largest_step_pct,
    reach_margin_pct,
    residual_pct,
    settling_error_pct,
)
from hemcurve.reading import (
    ReadingError,
    WrdataError,
    parse_log,
    parse_number,
    read_log,
    read_volts,
    read_wrdata,
)
from hemcurve.trim import (
    TrimRangeError,
    actual_lsb,
    bits_to_code,
    code_to_bits,
    step_factor,
    trim_code,
    trimmed_vbg,
)
