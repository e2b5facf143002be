import math
from dataclasses import dataclass

import numpy as np

from .loop import (
    OUTPUT_RATIOS,
    band_frequency,
    fine_for_frequency,
    kdco_at,
    lock_codes,
    nearest_band,
    period,
    preload_gain,
    scaled_bands,
)
from .params import BANDS, FINE_MAX, FINE_MID
from .settle import ONE, Loop, settled_cycle

RESTART_OFFSET_S = 0.6e-9
TRIM_WINDOWS = 8
TRIM_CYCLES = 2
SEARCH_BITS = 5
SEARCH_STEPS = 6
SEARCH_STEP_CYCLES = 12
NEAREST_RESTARTS = 4
LOCK_WINDOW_UNITS = 8
LOCK_CYCLES = 32
RAIL_CYCLES = 64
ACQUIRE_CYCLES = 700
PRELOAD_CYCLES = 4
RELOCK_BOOST = (1, 2, 40)
RELOCK_CYCLES = 160
GAIN_CASES = (0.75, 1.0, 1.25)
DRIFT_CASES = (0.01, -0.01)


def measurement_error(params):
    """Relative error of a period-error reading, two TDC readings of one LSB each against T."""
    return 2 * params["tdc_lsb_s"] / period(params)


def trim_n_ref(params, rng):
    """N_ref from eight windows of one REF period each, the ring's residue carried between them."""
    stages_per_period = period(params) / params["tdc_lsb_s"]
    ring = rng.random()
    total = 0
    for _ in range(TRIM_WINDOWS):
        total += math.floor(ring + stages_per_period) - math.floor(ring)
        ring += stages_per_period
    return (total + TRIM_WINDOWS // 2) // TRIM_WINDOWS


def period_error(params, plant, band, rng):
    """Measured N T_DCO - T_REF (s) at FINE mid from the first two DIV edges after a restart.

    A reading beyond half a period keeps its sign and is read as half a period.
    """
    t = period(params)
    lsb = params["tdc_lsb_s"]
    true_error = params["ratio_n"] / band_frequency(plant, band, FINE_MID) - t
    first = rng.uniform(-t / 4, t / 4)
    second = first + true_error
    ring = rng.random()
    readings = []
    for delta in (first, second):
        window = min(abs(delta), t / 2)
        stages = math.floor(ring + window / lsb) - math.floor(ring)
        ring += window / lsb
        readings.append(math.copysign(stages * lsb, delta))
    return readings[1] - readings[0]


def band_search(params, plant, rng):
    """Binary search to the band just faster than the target, then the nearer of it and the next slower."""
    band = 0
    for bit in reversed(range(SEARCH_BITS)):
        trial = band | 1 << bit
        if period_error(params, plant, trial, rng) < 0:
            band = trial
    if band < BANDS - 1:
        faster, slower = (
            np.mean([abs(period_error(params, plant, candidate, rng)) for _ in range(NEAREST_RESTARTS)])
            for candidate in (band, band + 1)
        )
        if slower < faster:
            band += 1
    return band


@dataclass
class ColdLock:
    time_s: float
    n_ref: int
    band: int
    lock_cycle: int
    phase_error_s: np.ndarray
    fine: np.ndarray
    e: np.ndarray
    start_s: float
    clipped: int


def cold_lock_time(params, rng, plant=None):
    """Wake, TDC trim, band search and acquisition to a mean phase error of 20 ps; (seconds, trace)."""
    plant = params if plant is None else plant
    t = period(params)
    n_ref = trim_n_ref(params, rng)
    band = band_search(params, plant, rng)
    start_s = params["wake_s"] + (TRIM_WINDOWS * TRIM_CYCLES + SEARCH_STEPS * SEARCH_STEP_CYCLES) * t

    offset = rng.uniform(-RESTART_OFFSET_S, RESTART_OFFSET_S)
    loop = Loop(params, band, FINE_MID, FINE_MID, offset, plant=plant, rng=rng, n_ref=n_ref)
    errors, fines, decoded = [], [], []
    inside = railed = 0
    lock_cycle = None
    for cycle in range(ACQUIRE_CYCLES):
        boost = 0 if lock_cycle is not None else 1
        error, e, code = loop.step(kp_boost=boost, ki_boost=boost)
        errors.append(error)
        fines.append(code)
        decoded.append(0 if e is None else e)

        # lock detector
        inside = inside + 1 if e is not None and abs(e - params["target_units"]) <= LOCK_WINDOW_UNITS else 0
        if lock_cycle is None and inside >= LOCK_CYCLES:
            lock_cycle = cycle
        if lock_cycle is not None and cycle >= lock_cycle + 2 * LOCK_CYCLES:
            break

        # a rail held too long moves to the neighbouring band
        railed = railed + 1 if code in (0, FINE_MAX) else 0
        if railed >= RAIL_CYCLES and lock_cycle is None:
            neighbour = loop.band - 1 if code == FINE_MAX else loop.band + 1
            if 0 <= neighbour < BANDS:
                loop.band = neighbour
                loop.integrator = FINE_MID * ONE
            railed = 0

    errors = np.array(errors)
    settled = settled_cycle(errors) if lock_cycle is not None else None
    time_s = math.inf if settled is None else start_s + settled * t
    trace = ColdLock(
        time_s, n_ref, loop.band, -1 if lock_cycle is None else lock_cycle,
        errors, np.array(fines), np.array(decoded), start_s, loop.clipped,
    )
    return time_s, trace


def step_case(params, n, dac_gain_scale, direction):
    """Bands shifted so that N * f_ref sits at the worst point of its band step.

    The target lies midway between two bands' mid-scale frequencies, moved by the measurement error
    so that the search still keeps the farther band: the faster one for DIRECTION "down" (FINE must
    fall), the slower one for "up". Returns (plant, band, target).
    """
    plant = scaled_bands(params, dac_gain_scale=dac_gain_scale)
    target = n * params["f_ref_hz"]
    band = nearest_band(plant, target)
    mids = [row[1] for row in plant["band_freq_hz"]]
    faster = band if mids[band] >= target else band - 1
    faster = min(max(faster, 0), BANDS - 2)
    middle = math.sqrt(mids[faster] * mids[faster + 1])
    error = measurement_error(params)
    if direction == "down":
        chosen, point = faster, middle * (1 - error)
    elif direction == "up":
        chosen, point = faster + 1, middle * (1 + error)
    else:
        raise ValueError(f"direction must be 'down' or 'up', not {direction!r}")
    return scaled_bands(plant, frequency_scale=target / point), chosen, target


def fine_room(plant, band, frequency, direction):
    """FINE left beyond the code that gives FREQUENCY, toward the rail of DIRECTION: (% of frequency, LSB)."""
    rail = 0 if direction == "down" else FINE_MAX
    edge = band_frequency(plant, band, rail)
    room_pct = 100 * (frequency - edge) / frequency if rail == 0 else 100 * (edge - frequency) / frequency
    low, high = band_frequency(plant, band, 0), band_frequency(plant, band, FINE_MAX)
    if low <= frequency <= high:
        code = fine_for_frequency(plant, band, frequency)
    else:
        code = rail + (frequency - edge) / kdco_at(plant, band, rail)
    room_lsb = code if rail == 0 else FINE_MAX - code
    return room_pct, room_lsb


def band_search_margin(params, dac_gain_scale=0.8, drift=0.01):
    """Least FINE room left over the four outputs with the target at the worst point of a band step.

    The DAC gain is DAC_GAIN_SCALE of nominal and the DCO drifts by DRIFT toward the rail that FINE
    already leans to.
    """
    worst = None
    for n in OUTPUT_RATIOS:
        for direction in ("down", "up"):
            plant, band, target = step_case(params, n, dac_gain_scale, direction)
            factor = 1 + drift if direction == "down" else 1 - drift
            room_pct, room_lsb = fine_room(plant, band, target / factor, direction)
            case = {"margin_pct": room_pct, "margin_lsb": room_lsb, "ratio_n": n, "band": band, "direction": direction}
            worst = least(worst, case, "margin_pct")
    return worst


def least(current, case, key):
    """The case of the smaller KEY; the first one kept on a tie."""
    if current is None or case[key] < current[key]:
        return case
    return current


def greatest(current, case, key):
    """The case of the larger KEY; the first one kept on a tie."""
    if current is None or case[key] > current[key]:
        return case
    return current


def relock_time(
    params,
    rng,
    gain_scale=1.0,
    offset_s=None,
    drift=0.01,
    dac_gain_scale=1.0,
    direction=None,
    boost=RELOCK_BOOST,
    hold_at_rail=True,
):
    """Relock from standby after the DCO drifts by DRIFT; (seconds to a mean phase error of 20 ps, trace).

    GAIN_SCALE and DAC_GAIN_SCALE both scale the DAC's curve. With DIRECTION ("down" or "up") the
    held codes are those of a target at the worst point of a band step, else the lock codes. BOOST is
    (Kp shift, Ki shift, cycles) for the raised gains after the preload; a random restart offset of
    up to 0.6 ns either way is drawn from RNG unless OFFSET_S is given.
    """
    n = params["ratio_n"]
    if direction is None:
        plant = scaled_bands(params, dac_gain_scale=dac_gain_scale * gain_scale)
        band, hold = lock_codes(plant, n)
    else:
        plant, band, target = step_case(params, n, dac_gain_scale * gain_scale, direction)
        hold = fine_for_frequency(plant, band, target)
    drifted = scaled_bands(plant, drift=drift)
    offset = rng.uniform(-RESTART_OFFSET_S, RESTART_OFFSET_S) if offset_s is None else offset_s

    loop = Loop(params, band, int(round(hold)), hold, offset, plant=drifted, rng=rng, hold_at_rail=hold_at_rail)
    errors, fines = [], []

    def record(result):
        errors.append(result[0])
        fines.append(result[2])
        return result[1]

    # baseline and the first difference, both discarded
    record(loop.step(update=False))
    record(loop.step(update=False))

    # drift over four cycles into the integrator
    readings = [record(loop.step(update=False)) for _ in range(PRELOAD_CYCLES + 1)]
    slope = (readings[-1] - readings[0]) / PRELOAD_CYCLES
    loop.preload(slope * preload_gain(params))
    fines[-1] = loop.hold()

    kp_boost, ki_boost, boost_cycles = boost
    for cycle in range(RELOCK_CYCLES):
        boosted = cycle < boost_cycles
        record(loop.step(kp_boost=kp_boost if boosted else 0, ki_boost=ki_boost if boosted else 0))

    errors = np.array(errors)
    settled = settled_cycle(errors)
    time_s = math.inf if settled is None else params["wake_s"] + settled * period(params)
    trace = {
        "phase_error_s": errors,
        "fine": np.array(fines),
        "band": band,
        "hold": hold,
        "offset_s": offset,
        "clipped": loop.clipped,
    }
    return time_s, trace


def relock_worst(params, seed=1, trials=200, boost=RELOCK_BOOST, hold_at_rail=True):
    """Worst relock over TRIALS: target at the worst point of a band step, DAC gain 20% low,
    loop gain nominal and +-25%, drift +-1% and a random restart offset."""
    rng = np.random.default_rng(seed)
    cases = [
        (gain, drift, direction)
        for gain in GAIN_CASES
        for drift in DRIFT_CASES
        for direction in ("down", "up")
    ]
    worst = None
    for trial in range(trials):
        gain, drift, direction = cases[trial % len(cases)]
        time_s, trace = relock_time(
            params,
            rng,
            gain,
            None,
            drift,
            dac_gain_scale=0.8,
            direction=direction,
            boost=boost,
            hold_at_rail=hold_at_rail,
        )
        case = {
            "time_s": time_s,
            "gain_scale": gain,
            "drift": drift,
            "direction": direction,
            "offset_s": trace["offset_s"],
        }
        worst = greatest(worst, case, "time_s")
    return worst
