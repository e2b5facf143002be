import json
import math
from pathlib import Path

BANDS = 32
FINE_POINTS = (0, 256, 511)
FINE_MAX = 511
FINE_MID = 256
FRACTION_BITS = 10
UNITS_PER_PERIOD = 1024
RING_PHASES = 14
COUNTER_CYCLES = 64
SHIFT_MAX = 15

KEYS = (
    "corner",
    "f_ref_hz",
    "ratio_n",
    "band_freq_hz",
    "tdc_lsb_s",
    "n_ref",
    "kp",
    "ki",
    "target_units",
    "delay_cycles",
    "wake_s",
)
OPTIONAL_KEYS = ("source", "tdc_offset_s", "controller")


class ParameterError(ValueError):
    """A parameter set that is missing a key or holds a value the model cannot use."""


def _number(params, key, low, high, integer=False):
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key}: not a number ({value!r})")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{key}: {value!r} outside [{low:g}, {high:g}]")
    if integer and value != int(value):
        raise ParameterError(f"{key}: {value!r} is not a whole number")
    return int(value) if integer else float(value)


def shift_pair(gain, name="gain"):
    """Shift fields (a, b) with gain = 2^-a + 2^-b, a field of 0 adding nothing."""
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise ParameterError(f"{name}: not a number ({gain!r})")
    if gain == 0:
        return 0, 0
    for first in range(1, SHIFT_MAX + 1):
        for second in [0, *range(first, SHIFT_MAX + 1)]:
            if 2.0**-first + (2.0**-second if second else 0.0) == gain:
                return first, second
    raise ParameterError(f"{name}: {gain!r} is not a sum of two powers of two (shifts 1 to {SHIFT_MAX}, 0 for none)")


def _bands(table, whole=True):
    if not isinstance(table, list) or not table or len(table) > BANDS or whole and len(table) != BANDS:
        raise ParameterError(f"band_freq_hz: need {BANDS if whole else f'1 to {BANDS}'} bands")
    bands = []
    for band, row in enumerate(table):
        if not isinstance(row, list) or len(row) != len(FINE_POINTS):
            raise ParameterError(f"band_freq_hz[{band}]: need frequencies at FINE {FINE_POINTS}")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"band_freq_hz[{band}]: not a number ({value!r})")
            if not 1e8 <= value <= 5e10:
                raise ParameterError(f"band_freq_hz[{band}]: {value!r} Hz is not a ring frequency")
        low, mid, high = (float(value) for value in row)
        # the quadratic through the three points must rise over the whole code range
        slope_low = (-3 * low + 4 * mid - high) / (2 * FINE_MID)
        slope_high = (low - 4 * mid + 3 * high) / (2 * FINE_MID)
        if not (low < mid < high and slope_low > 0 and slope_high > 0):
            raise ParameterError(f"band_freq_hz[{band}]: frequency does not rise with FINE")
        bands.append([low, mid, high])
    mids = [row[1] for row in bands]
    if any(slower >= faster for faster, slower in zip(mids, mids[1:])):
        raise ParameterError("band_freq_hz: mid-scale frequency does not fall with the band")
    return bands


def validate(params, whole_table=True):
    """A checked copy of PARAMS; every missing, unknown or garbled key raises ParameterError.

    A run that uses one band alone passes that band as the whole table, with WHOLE_TABLE false;
    band search and cold lock need every band. A controller, as {"numerator": [...], "denominator": [...]}
    in z^-1, takes the place of the PI filter that Kp and Ki make.
    """
    if not isinstance(params, dict):
        raise ParameterError("parameters must be a mapping")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")
    unknown = [key for key in params if key not in KEYS + OPTIONAL_KEYS]
    if unknown:
        raise ParameterError(f"unknown keys: {', '.join(map(str, unknown))}")

    checked = {}
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParameterError("corner: need a corner name")
    checked["corner"] = params["corner"]
    if "source" in params:
        if not isinstance(params["source"], str):
            raise ParameterError("source: need a text")
        checked["source"] = params["source"]
    checked["f_ref_hz"] = _number(params, "f_ref_hz", 1e6, 1e10)
    checked["ratio_n"] = _number(params, "ratio_n", 14, 17, integer=True)
    checked["band_freq_hz"] = _bands(params["band_freq_hz"], whole_table)
    checked["tdc_lsb_s"] = _number(params, "tdc_lsb_s", 1e-13, 1e-9)
    checked["n_ref"] = _number(params, "n_ref", 16, RING_PHASES * COUNTER_CYCLES - 1)
    checked["kp"] = _number(params, "kp", 0, 2)
    checked["ki"] = _number(params, "ki", 0, 2)
    shift_pair(checked["kp"], "kp")
    shift_pair(checked["ki"], "ki")
    checked["target_units"] = _number(params, "target_units", 0, UNITS_PER_PERIOD // 2, integer=True)
    checked["delay_cycles"] = _number(params, "delay_cycles", 1.5, 8.5)
    if (checked["delay_cycles"] - 0.5) % 1:
        raise ParameterError("delay_cycles: need a whole number of cycles plus the DAC's half-cycle hold")
    checked["wake_s"] = _number(params, "wake_s", 0, 1e-5)

    period = 1 / checked["f_ref_hz"]
    if period / checked["tdc_lsb_s"] >= RING_PHASES * COUNTER_CYCLES:
        raise ParameterError("tdc_lsb_s: one reference period overflows the TDC counter")
    checked["tdc_offset_s"] = 0.0
    if "tdc_offset_s" in params:
        checked["tdc_offset_s"] = _number(params, "tdc_offset_s", -period / 8, period / 8)
    if "controller" in params:
        from .loop import controller_from

        checked["controller"] = controller_from(params["controller"]).as_dict()

    return checked


def load_params(path):
    """The checked parameter set stored as JSON at PATH."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    return validate(params)
