import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .params import FINE_MAX, FINE_POINTS, FRACTION_BITS, SHIFT_MAX, ParameterError
from .registers import reset_registers

CROSSOVER_HZ = 8.5e6
ZERO_RATIO = 5.0
GAIN_SPREAD = 0.25
OUTPUT_RATIOS = (14, 15, 16, 17)

# DCO gain measurement and the error scale of the PI filter
GAIN_CODES = (128, 384)
GAIN_SCALE_UNITY = 64
GAIN_SCALE_LIMITS = (16, 255)

# the specification's loop rows
PHASE_MARGIN_MIN_DEG = 50.0
BANDWIDTH_LIMITS_HZ = (10e6, 25e6)


def period(params):
    return 1 / params["f_ref_hz"]


def band_frequency(params, band, fine):
    """DCO frequency (Hz) of BAND at FINE, from the quadratic through the band's three points."""
    (x0, x1, x2), (f0, f1, f2) = FINE_POINTS, params["band_freq_hz"][band]
    return (
        f0 * (fine - x1) * (fine - x2) / ((x0 - x1) * (x0 - x2))
        + f1 * (fine - x0) * (fine - x2) / ((x1 - x0) * (x1 - x2))
        + f2 * (fine - x0) * (fine - x1) / ((x2 - x0) * (x2 - x1))
    )


def kdco_at(params, band, fine):
    """K_DCO (Hz per LSB) of BAND at FINE, the slope of the band's quadratic."""
    (x0, x1, x2), (f0, f1, f2) = FINE_POINTS, params["band_freq_hz"][band]
    return (
        f0 * (2 * fine - x1 - x2) / ((x0 - x1) * (x0 - x2))
        + f1 * (2 * fine - x0 - x2) / ((x1 - x0) * (x1 - x2))
        + f2 * (2 * fine - x0 - x1) / ((x2 - x0) * (x2 - x1))
    )


def fine_for_frequency(params, band, frequency):
    """The FINE (not rounded) at which BAND runs at FREQUENCY; ValueError when out of the band's reach."""
    low = band_frequency(params, band, 0)
    high = band_frequency(params, band, FINE_MAX)
    if not low <= frequency <= high:
        raise ValueError(f"band {band} spans {low:.6g} to {high:.6g} Hz, not {frequency:.6g} Hz")
    return brentq(lambda fine: band_frequency(params, band, fine) - frequency, 0, FINE_MAX, xtol=1e-9)


def nearest_band(params, frequency):
    """The band whose mid-scale frequency is nearest to FREQUENCY (in ratio)."""
    mids = np.array([row[1] for row in params["band_freq_hz"]])
    return int(np.argmin(np.abs(np.log(mids / frequency))))


def lock_codes(params, n):
    """BAND and FINE (not rounded) at which the DCO runs at N * f_ref."""
    target = n * params["f_ref_hz"]
    band = nearest_band(params, target)
    return band, fine_for_frequency(params, band, target)


def scaled_bands(params, dac_gain_scale=1.0, drift=0.0, frequency_scale=1.0):
    """A copy of PARAMS whose bands have the DAC gain, a drift and an overall frequency factor applied.

    The DAC adds current to the ring's base current, so its gain scales each band's curve about FINE 0.
    """
    scaled = dict(params)
    factor = (1 + drift) * frequency_scale
    bands = []
    for row in params["band_freq_hz"]:
        bands.append([factor * (row[0] + dac_gain_scale * (value - row[0])) for value in row])
    scaled["band_freq_hz"] = bands
    return scaled


def tdc_gain(n_ref):
    """Decode gain floor(2^20 / N_ref) of the logic."""
    n_ref = int(round(n_ref))
    if n_ref <= 0:
        raise ParameterError(f"N_ref must be positive, not {n_ref}")
    return (1 << 2 * FRACTION_BITS) // n_ref


def k_tdc(params, n_ref=None):
    """K_TDC in units per reference period of phase (about 1024)."""
    gain = tdc_gain(params["n_ref"] if n_ref is None else n_ref)
    return gain / (1 << FRACTION_BITS) * period(params) / params["tdc_lsb_s"]


def t_target(params, n_ref=None):
    """Phase offset (s) at which the decoded error equals TARGET."""
    gain = tdc_gain(params["n_ref"] if n_ref is None else n_ref)
    return params["target_units"] * (1 << FRACTION_BITS) / gain * params["tdc_lsb_s"]


def loop_gain(params, band=None, fine=None, n=None):
    """K_TDC * K_DCO * T / N, the loop's gain per cycle for Kp = 1; N defaults to the set's ratio, the codes to N's lock codes."""
    n = params["ratio_n"] if n is None else n
    if band is None:
        band, fine = lock_codes(params, n)
    k_dco = kdco_at(params, band, fine)
    return k_tdc(params) * k_dco * period(params) / n


def design_loop_gain(params, crossover_hz=CROSSOVER_HZ):
    """The loop gain at which the register Kp and Ki cross over at CROSSOVER_HZ in s.

    |L(j wc)| = (g / (wc T)) sqrt(Kp^2 + (Ki / (wc T))^2) = 1. Scaling Kp and Ki by the ratio of this
    gain to the measured one, as band search is to do, runs the loop at this gain.
    """
    wct = 2 * math.pi * crossover_hz * period(params)
    return wct / math.hypot(params["kp"], params["ki"] / wct)


def _coefficients(values, name):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
        raise ParameterError(f"controller {name}: need a list of coefficients in z^-1, not {values!r}")
    if len(values) == 0:
        raise ParameterError(f"controller {name}: no coefficients")
    checked = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ParameterError(f"controller {name}: not a number ({value!r})")
        if not math.isfinite(value):
            raise ParameterError(f"controller {name}: {value!r} is not finite")
        checked.append(float(value))
    # a leading zero would add a cycle of latency that delay_cycles already carries
    if checked[0] == 0:
        raise ParameterError(f"controller {name}: leading coefficient is zero")
    return checked


@dataclass(frozen=True)
class Controller:
    """C(z) = (b0 + b1 z^-1 + ...) / (a0 + a1 z^-1 + ...), from the phase error in TDC units to FINE LSB.

    PI holds (Kp, Ki) when C(z) is the logic's PI filter, whose integer arithmetic the cycle-by-cycle
    loop then runs; any other controller runs there as its difference equation in floating point.
    """

    numerator: tuple
    denominator: tuple
    pi: tuple = None

    def __post_init__(self):
        numerator = _coefficients(self.numerator, "numerator")
        denominator = _coefficients(self.denominator, "denominator")
        scale = denominator[0]
        object.__setattr__(self, "numerator", tuple(value / scale for value in numerator))
        object.__setattr__(self, "denominator", tuple(value / scale for value in denominator))

    def response(self, z):
        """C at the points Z of the z-plane."""
        inverse = 1 / np.asarray(z, dtype=complex)
        return np.polyval(self.numerator[::-1], inverse) / np.polyval(self.denominator[::-1], inverse)

    def as_dict(self):
        return {"numerator": list(self.numerator), "denominator": list(self.denominator)}


def controller_z(kp, ki):
    """C(s) = Kp + Ki/(sT) by backward difference, with Ki per cycle (Ki_s * T).

    y[k] = y[k-1] + (Kp + Ki) e[k] - Kp e[k-1].
    """
    return Controller((kp + ki, -kp), (1.0, -1.0), pi=(kp, ki))


def controller_from(table):
    """The controller of a parameter set's {"numerator": [...], "denominator": [...]}."""
    if not isinstance(table, dict) or set(table) != {"numerator", "denominator"}:
        raise ParameterError("controller: need exactly a numerator and a denominator")
    return Controller(table["numerator"], table["denominator"])


def controller_of(params):
    """The parameter set's own controller, else the logic's PI filter at its Kp and Ki."""
    if "controller" in params:
        return controller_from(params["controller"])
    return controller_z(params["kp"], params["ki"])


def open_loop_s(k_tdc_units, k_dco, n, kp, ki, t, delay_cycles, s):
    """L(s) = K_TDC C(s) K_DCO / (N s) exp(-d s T) with C(s) = Kp + Ki/(sT), phase in reference periods."""
    controller = kp + ki / (s * t)
    return k_tdc_units * controller * k_dco / (n * s) * np.exp(-delay_cycles * s * t)


def open_loop_z(gain, controller, delay_cycles, z):
    """L(z) = gain * C(z) * z^-(d - 1/2) / (z - 1): the DCO accumulates frequency into phase under the DAC's hold."""
    load_delay = delay_cycles - 0.5
    return gain * controller.response(z) * z ** (-load_delay) / (z - 1)


@dataclass(frozen=True)
class Margins:
    phase_margin_deg: float
    crossover_hz: float
    bandwidth_hz: float


def _first_crossing(function, frequencies):
    values = function(frequencies)
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossing in the frequency range")
    index = below[0]
    return brentq(function, frequencies[index - 1], frequencies[index], xtol=1.0)


def loop_margins(gain, controller, delay_cycles, f_ref):
    """Phase margin, crossover and closed-loop -3 dB bandwidth of the discrete loop with CONTROLLER."""
    frequencies = np.geomspace(f_ref * 1e-5, f_ref * 0.499, 4000)

    def open_loop(frequency):
        return open_loop_z(gain, controller, delay_cycles, np.exp(2j * np.pi * np.asarray(frequency) / f_ref))

    crossover = _first_crossing(lambda frequency: np.log(np.abs(open_loop(frequency))), frequencies)
    phase_margin = 180 + math.degrees(float(np.angle(open_loop(crossover))))
    if phase_margin > 180:
        phase_margin -= 360

    def closed_loop_db(frequency):
        value = open_loop(frequency)
        return 20 * np.log10(np.abs(value / (1 + value))) + 10 * math.log10(2)

    bandwidth = _first_crossing(closed_loop_db, frequencies)
    return Margins(phase_margin, crossover, bandwidth)


def gain_cases(spread=GAIN_SPREAD):
    return (("nominal", 1.0), ("low", 1 - spread), ("high", 1 + spread))


def margins(params, spread=GAIN_SPREAD):
    """Margins at the lock codes, nominal and with the loop gain low and high by SPREAD."""
    gain = loop_gain(params)
    controller = controller_of(params)
    result = {}
    for name, scale in gain_cases(spread):
        result[name] = loop_margins(gain * scale, controller, params["delay_cycles"], params["f_ref_hz"])
    return result


@dataclass(frozen=True)
class MarginCase:
    label: str
    ratio_n: int
    gain_case: str
    gain_scale: float
    band: int
    fine: float
    k_dco_hz: float
    loop_gain: float
    phase_margin_deg: float
    crossover_hz: float
    bandwidth_hz: float

    def holds(self):
        return holds_limits(self)


def case_label(n, name, spread=GAIN_SPREAD):
    if name == "nominal":
        return f"N = {n}, nominal loop gain"
    sign = "-" if name == "low" else "+"
    return f"N = {n}, loop gain {sign}{100 * spread:.0f}%"


def margin_cases(params, spread=GAIN_SPREAD, ratios=OUTPUT_RATIOS, gain_scaling=True, gain_target=None):
    """Margins for every output ratio, each at its own lock codes, nominal and with the loop gain off by SPREAD.

    Each N takes K_DCO at the band and FINE that lock_codes chooses for it. With GAIN_SCALING the
    nominal gain is that of the logic after band search: the measured gain times GAIN_SCALE / 64,
    with GAIN_SCALE from the expected DCO gain reading of that band (scaled_loop_gain).
    """
    controller = controller_of(params)
    cases = []
    for n in ratios:
        band, fine = lock_codes(params, n)
        k_dco = kdco_at(params, band, fine)
        if gain_scaling:
            gain = scaled_loop_gain(params, n, gain_target)["loop_gain"]
        else:
            gain = loop_gain(params, band, fine, n)
        for name, scale in gain_cases(spread):
            result = loop_margins(gain * scale, controller, params["delay_cycles"], params["f_ref_hz"])
            cases.append(
                MarginCase(
                    case_label(n, name, spread), n, name, scale, band, fine, k_dco, gain * scale,
                    result.phase_margin_deg, result.crossover_hz, result.bandwidth_hz,
                )
            )
    return cases


def gain_target(params):
    """GAIN_TARGET for the design point: the reading D, over FINE 128 to 384, of a loop at design_loop_gain.

    D is 256 LSB of frequency in TDC units, and a loop gain g moves the phase by g units per LSB
    and cycle, so D = 256 g on a straight DAC curve with its lock code at mid-scale.
    """
    return round((GAIN_CODES[1] - GAIN_CODES[0]) * design_loop_gain(params))


def register_gain_target():
    return reset_registers()["gain_target"]


def units_per_second(params, n_ref=None):
    """Decoded TDC units per second of window, K_TDC / T."""
    return k_tdc(params, n_ref) / period(params)


def expected_gain_reading(params, band, n=None, plant=None, n_ref=None):
    """D the logic reads on average: N (T_DCO(128) - T_DCO(384)) in TDC units, on the DCO of PLANT."""
    n = params["ratio_n"] if n is None else n
    plant = params if plant is None else plant
    slow, fast = (band_frequency(plant, band, code) for code in GAIN_CODES)
    return units_per_second(params, n_ref) * n * (1 / slow - 1 / fast)


def gain_scale_code(d_units, target=None):
    """GAIN_SCALE = round(64 GAIN_TARGET / D), clamped to 16..255; the logic fails a D of zero or less."""
    target = register_gain_target() if target is None else target
    low, high = GAIN_SCALE_LIMITS
    if isinstance(d_units, bool) or not math.isfinite(d_units) or d_units <= 0:
        raise ValueError(f"DCO gain reading {d_units!r} is not a positive number")
    code = math.floor(GAIN_SCALE_UNITY * target / d_units + 0.5)
    return min(max(code, low), high)


def scaled_loop_gain(params, n=None, target=None):
    """Loop gain of ratio N after the logic scales its error by GAIN_SCALE / 64.

    GAIN_SCALE comes from the expected reading D of N's band, so the gain left over is the design
    point times the DAC curve's bend between 128, 384 and the lock code and GAIN_SCALE's rounding.
    """
    n = params["ratio_n"] if n is None else n
    target = register_gain_target() if target is None else target
    band, fine = lock_codes(params, n)
    reading = expected_gain_reading(params, band, n)
    code = gain_scale_code(reading, target)
    measured = loop_gain(params, band, fine, n)
    return {
        "band": band,
        "fine": fine,
        "reading": reading,
        "gain_scale": code,
        "unscaled": measured,
        "loop_gain": measured * code / GAIN_SCALE_UNITY,
        "design": target / (GAIN_CODES[1] - GAIN_CODES[0]),
    }


def _shift_gains():
    gains = {}
    for first in range(1, SHIFT_MAX + 1):
        for second in [0, *range(first, SHIFT_MAX + 1)]:
            value = 2.0**-first + (2.0**-second if second else 0.0)
            gains.setdefault(value, (first, second))
    return gains


def design_gains(params, crossover_hz=CROSSOVER_HZ, zero_ratio=ZERO_RATIO):
    """Kp and Ki as shift pairs for the crossover and zero, designed in s from the measured K_DCO.

    |L(j wc)| = K_TDC K_DCO Kp sqrt(1 + (wz/wc)^2) / (N wc) = 1 and wz = Ki / (Kp T). Of the pairs
    nearest that point, the first whose discrete loop holds the specification's margin and bandwidth
    over the loop gain's spread is kept.
    """
    band, fine = lock_codes(params, params["ratio_n"])
    k_dco = kdco_at(params, band, fine)
    t = period(params)
    n = params["ratio_n"]
    scale = k_tdc(params) * k_dco / n

    def crossover_of(kp, ki):
        def magnitude(omega):
            return abs(open_loop_s(k_tdc(params), k_dco, n, kp, ki, t, params["delay_cycles"], 1j * omega)) - 1

        return brentq(magnitude, 1e3, 1e11)

    omega_c = 2 * math.pi * crossover_hz
    kp_ideal = omega_c / (scale * math.hypot(1, 1 / zero_ratio))
    ki_ideal = kp_ideal * omega_c / zero_ratio * t

    candidates = _shift_gains()
    ranked = []
    for kp, ki in itertools.product(candidates, candidates):
        if 0.5 < kp / kp_ideal < 2 and 0.5 < ki / ki_ideal < 2:
            omega = crossover_of(kp, ki)
            ratio = omega * kp * t / ki
            cost = math.log(omega / omega_c) ** 2 + math.log(ratio / zero_ratio) ** 2
            ranked.append((cost, kp, ki, omega))
    ranked.sort()

    gain = loop_gain(params)
    chosen = ranked[0]
    for entry in ranked[:40]:
        _, kp, ki, _ = entry
        spread = [
            loop_margins(gain * scale_factor, controller_z(kp, ki), params["delay_cycles"], params["f_ref_hz"])
            for scale_factor in (1 - GAIN_SPREAD, 1 + GAIN_SPREAD)
        ]
        if all(holds_limits(margin) for margin in spread):
            chosen = entry
            break
    _, kp, ki, omega = chosen
    return {
        "kp": kp,
        "ki": ki,
        "kp_shifts": candidates[kp],
        "ki_shifts": candidates[ki],
        "band": band,
        "fine": fine,
        "k_dco_hz": k_dco,
        "crossover_hz": omega / (2 * math.pi),
        "zero_hz": ki / (kp * t) / (2 * math.pi),
        "preload_lsb": preload_gain(params),
    }


def holds_limits(margin):
    low, high = BANDWIDTH_LIMITS_HZ
    return margin.phase_margin_deg >= PHASE_MARGIN_MIN_DEG and low <= margin.bandwidth_hz <= high


def preload_gain(params):
    """FINE LSB per unit of phase drift per cycle, for the standby exit's integrator preload."""
    return 1 / loop_gain(params)
