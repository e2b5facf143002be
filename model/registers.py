import re
from pathlib import Path

from .params import SHIFT_MAX, ParameterError

REG_BLOCK = Path(__file__).resolve().parent.parent / "rtl" / "reg_block.sv"

GAIN_FIELDS = ("kp_shift_a", "kp_shift_b", "ki_shift_c", "ki_shift_d")
SEQUENCE_FIELDS = ("boost_cycles", "bias_wait", "wake_wait", "gain_target")
FIELDS = GAIN_FIELDS + SEQUENCE_FIELDS

LOCALPARAM = re.compile(r"^\s*localparam\s+logic\s*\[(\d+):0\]\s+(\w+)_RESET\s*=\s*([^;]*);", re.MULTILINE)
SIZED_DECIMAL = re.compile(r"(\d+)'d(\d+)")


class RegisterError(ParameterError):
    """A reset value that is missing from the register block or cannot be read."""


def reset_registers(path=REG_BLOCK):
    """Reset values of the gain shifts and the sequence registers, by field name, from the register block."""
    path = Path(path)
    text = path.read_text()
    found = {}
    for msb, name, literal in LOCALPARAM.findall(text):
        field = name.lower()
        if field not in FIELDS:
            continue
        if field in found:
            raise RegisterError(f"{path.name}: {name}_RESET is defined twice")
        width = int(msb) + 1
        match = SIZED_DECIMAL.fullmatch(literal.strip())
        if not match or int(match.group(1)) != width:
            raise RegisterError(f"{path.name}: {name}_RESET = {literal.strip()!r} is not a {width}-bit decimal")
        value = int(match.group(2))
        if value >= 1 << width:
            raise RegisterError(f"{path.name}: {name}_RESET = {value} does not fit {width} bits")
        if field in GAIN_FIELDS and width != 4:
            raise RegisterError(f"{path.name}: {name}_RESET must be a 4-bit shift, not {width} bits")
        found[field] = value
    missing = [field.upper() + "_RESET" for field in FIELDS if field not in found]
    if missing:
        raise RegisterError(f"{path.name}: no {', '.join(missing)}")
    for field in SEQUENCE_FIELDS:
        if found[field] == 0:
            raise RegisterError(f"{path.name}: {field.upper()}_RESET is zero")
    return {field: found[field] for field in FIELDS}


def reset_shifts(path=REG_BLOCK):
    """Gain shift fields at reset, by field name."""
    registers = reset_registers(path)
    for field in GAIN_FIELDS:
        if registers[field] > SHIFT_MAX:
            raise RegisterError(f"{field.upper()}_RESET = {registers[field]} is beyond shift {SHIFT_MAX}")
    return {field: registers[field] for field in GAIN_FIELDS}


def shift_gain(first, second):
    """2^-first + 2^-second, a shift of 0 adding nothing, as the PI filter forms it."""
    return sum(2.0**-shift for shift in (first, second) if shift)


def reset_gains(path=REG_BLOCK):
    """Kp and Ki at reset, in FINE LSB per unit of phase error (Ki per cycle)."""
    shifts = reset_shifts(path)
    kp = shift_gain(shifts["kp_shift_a"], shifts["kp_shift_b"])
    ki = shift_gain(shifts["ki_shift_c"], shifts["ki_shift_d"])
    if kp == 0 or ki == 0:
        raise RegisterError(f"reset gains Kp {kp} and Ki {ki} leave the loop without a term")
    return kp, ki
