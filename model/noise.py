import math
from typing import NamedTuple

import numpy as np

from .loop import (
    GAIN_SPREAD,
    OUTPUT_RATIOS,
    controller_of,
    gain_cases,
    kdco_at,
    lock_codes,
    open_loop_z,
    scaled_loop_gain,
    t_target,
)

BAND_HZ = (1e4, 1e8)
POINTS_PER_DECADE = 200
SOURCES = ("ring", "tdc", "dac", "reference")

# crystal reference at f_ref, falling 20 dB a decade into its floor
REFERENCE_DBC_AT_10KHZ = -130.0
REFERENCE_FLOOR_DBC = -150.0

SUPPLY_PARTS = ("dac", "bias")
NOISE_NUMBERS = (
    "ring_white_rate_per_hz",
    "ring_flicker_rate_at_1hz",
    "ring_flicker_exponent",
    "k_current_hz_per_a",
    "gated_kappa2_s",
)
SUPPLY_NUMBERS = ("white_a2_per_hz", "flicker_a2_at_1hz", "flicker_exponent")


class NoiseError(ValueError):
    """A noise set that is missing a key or holds a value the model cannot use."""


def _positive(table, key, allow_zero=True):
    if not isinstance(table, dict) or key not in table:
        raise NoiseError(f"noise: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"noise: {key} is not a number ({value!r})")
    if value < 0 or value == 0 and not allow_zero:
        raise NoiseError(f"noise: {key} must be positive ({value!r})")
    return float(value)


def validate(noise):
    """The noise numbers the model uses, checked; a missing or garbled one raises NoiseError."""
    checked = {key: _positive(noise, key) for key in NOISE_NUMBERS}
    ratio = noise.get("ratio_n") if isinstance(noise, dict) else None
    if ratio not in OUTPUT_RATIOS or isinstance(ratio, bool):
        raise NoiseError(f"noise: ratio_n {ratio!r} is not the output ratio of the band measured")
    checked["ratio_n"] = int(ratio)
    if not 0.5 <= checked["ring_flicker_exponent"] <= 2.0:
        raise NoiseError(f"noise: ring_flicker_exponent {checked['ring_flicker_exponent']!r} is not a flicker slope")
    supply = noise.get("supply_noise") if isinstance(noise, dict) else None
    if not isinstance(supply, dict):
        raise NoiseError("noise: missing supply_noise")
    checked["supply_noise"] = {}
    for part in SUPPLY_PARTS:
        if part not in supply:
            raise NoiseError(f"noise: supply_noise has no {part}")
        checked["supply_noise"][part] = {key: _positive(supply[part], key) for key in SUPPLY_NUMBERS}
    _positive(noise, "k_current_hz_per_a", allow_zero=False)
    return checked


def offsets(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.geomspace(band[0], band[1], int(round(decades * per_decade)) + 1)


def integrated_jitter(frequency, phase_psd, carrier_hz):
    """RMS jitter (s) of a single-sided phase PSD (rad^2/Hz) integrated over FREQUENCY."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_psd.shape or frequency.size < 2:
        raise NoiseError("a phase PSD needs one value at each of two or more frequencies")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_psd < 0) or not np.all(np.isfinite(phase_psd)):
        raise NoiseError("frequencies must rise and the PSD be finite and not negative")
    return math.sqrt(np.trapezoid(phase_psd, frequency)) / (2 * math.pi * carrier_hz)


def dbc_per_hz(phase_psd):
    """L(f) in dBc/Hz of a single-sided phase PSD, L = S_phi / 2."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def loop_transfers(frequency, f_ref, loop_gain, controller, delay_cycles):
    """H = L / (1 + L) from the reference's time to the output's, and E = 1 / (1 + L) for noise at the DCO."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    open_loop = open_loop_z(loop_gain, controller, delay_cycles, z)
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def ring_free_running(frequency, noise, carrier_hz):
    """The ring's own phase noise: S_phi = (2 pi f0)^2 (W + F / f^a) / (2 pi f)^2."""
    frequency = np.asarray(frequency, dtype=float)
    rate = noise["ring_white_rate_per_hz"] + noise["ring_flicker_rate_at_1hz"] / frequency ** noise[
        "ring_flicker_exponent"]
    return (carrier_hz / frequency) ** 2 * rate


def supply_frequency_noise(frequency, part, k_current):
    """Frequency noise (Hz^2/Hz) of a current noise into the ring's supply."""
    frequency = np.asarray(frequency, dtype=float)
    current = part["white_a2_per_hz"] + part["flicker_a2_at_1hz"] / frequency ** part["flicker_exponent"]
    return k_current ** 2 * current


def dac_quantisation(frequency, k_dco, f_ref):
    """Frequency noise (Hz^2/Hz) of FINE's rounding, white with variance K_DCO^2 / 12 and held a reference period."""
    period = 1 / f_ref
    return 2 * k_dco ** 2 / 12 * period * np.sinc(np.asarray(frequency, dtype=float) * period) ** 2


def tdc_time_noise(frequency, lsb_s, kappa2_s, window_s, f_ref):
    """Time noise (s^2/Hz) of the TDC: quantisation shaped by 1 - z^-1, and the gated ring's jitter in each window."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    quantisation = 2 / f_ref * lsb_s ** 2 / 12 * np.abs(1 - 1 / z) ** 2
    ring = 2 / f_ref * kappa2_s * window_s * np.ones_like(quantisation)
    return quantisation, ring


def reference_time_noise(frequency, f_ref):
    """Time noise (s^2/Hz) of the crystal reference."""
    frequency = np.asarray(frequency, dtype=float)
    level = 10 ** (REFERENCE_DBC_AT_10KHZ / 10) * (1e4 / frequency) ** 2 + 10 ** (REFERENCE_FLOOR_DBC / 10)
    return 2 * level / (2 * math.pi * f_ref) ** 2


def scaled_noise(checked, n):
    """The noise set measured in the band of checked["ratio_n"], carried to the band of N.

    The ring's timing-rate noise (its fractional frequency noise) is kept, so its phase noise
    follows the carrier squared, and K_I follows the carrier, so a current noise moves the frequency
    by the same fraction. The bias's and the DAC's current noise, and the gated ring's, are kept.
    """
    scaled = dict(checked)
    scaled["k_current_hz_per_a"] = checked["k_current_hz_per_a"] * n / checked["ratio_n"]
    scaled["ratio_n"] = n
    return scaled


def jitter(params, noise, controller, loop_gain, n=None, band=BAND_HZ):
    """Integrated jitter (ps rms) over BAND at ratio N, total and by source, with each source's phase
    noise at the output.

    Noise at the reference and TDC reaches the output's time through H, the ring's and the DAC's
    through E, and a time x at the output is a phase 2 pi N f_ref x. N defaults to the set's ratio,
    and the noise is scaled from the band it was measured in (scaled_noise).
    """
    n = int(params["ratio_n"] if n is None else n)
    checked = scaled_noise(validate(noise), n)
    f_ref = float(params["f_ref_hz"])
    carrier = n * f_ref
    frequency = offsets(band)
    closed, error = loop_transfers(frequency, f_ref, loop_gain, controller, float(params["delay_cycles"]))
    to_phase = (2 * math.pi * carrier) ** 2

    ring = ring_free_running(frequency, checked, carrier) * np.abs(error) ** 2

    k_dco = kdco_at(params, *lock_codes(params, n))
    supply = {part: supply_frequency_noise(frequency, checked["supply_noise"][part], checked["k_current_hz_per_a"])
              for part in SUPPLY_PARTS}
    frequency_noise = dac_quantisation(frequency, k_dco, f_ref) + sum(supply.values())
    dac = frequency_noise / frequency ** 2 * np.abs(error) ** 2

    quantisation, gated = tdc_time_noise(frequency, float(params["tdc_lsb_s"]), checked["gated_kappa2_s"],
                                         abs(t_target(params)), f_ref)
    tdc = to_phase * (quantisation + gated) * np.abs(closed) ** 2
    reference = to_phase * reference_time_noise(frequency, f_ref) * np.abs(closed) ** 2

    spectra = {"ring": ring, "tdc": tdc, "dac": dac, "reference": reference}
    total = sum(spectra.values())
    result = {source: integrated_jitter(frequency, spectra[source], carrier) * 1e12 for source in SOURCES}
    result["total"] = integrated_jitter(frequency, total, carrier) * 1e12
    result["parts"] = {
        "tdc_quantisation": integrated_jitter(frequency, to_phase * quantisation * np.abs(closed) ** 2, carrier) * 1e12,
        "gated_ring": integrated_jitter(frequency, to_phase * gated * np.abs(closed) ** 2, carrier) * 1e12,
        "dac_quantisation": integrated_jitter(
            frequency, dac_quantisation(frequency, k_dco, f_ref) / frequency ** 2 * np.abs(error) ** 2, carrier) * 1e12,
        **{f"{part}_current": integrated_jitter(frequency, supply[part] / frequency ** 2 * np.abs(error) ** 2,
                                                carrier) * 1e12 for part in SUPPLY_PARTS},
    }
    result["frequency_hz"] = frequency
    result["phase_psd"] = {**spectra, "total": total}
    return result


class JitterCase(NamedTuple):
    ratio_n: int
    gain_case: str
    result: dict


def jitter_cases(params, noise, spread=GAIN_SPREAD, ratios=OUTPUT_RATIOS):
    """Jitter at every ratio, each at the loop gain the logic leaves after band search in its band,
    nominal and off by SPREAD, with the parameter set's controller."""
    controller = controller_of(params)
    cases = []
    for n in ratios:
        gain = scaled_loop_gain(params, n)["loop_gain"]
        cases.extend(JitterCase(n, name, jitter(params, noise, controller, gain * scale, n))
                     for name, scale in gain_cases(spread))
    return cases
