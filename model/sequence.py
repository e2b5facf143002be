import math
from dataclasses import dataclass

import numpy as np

from .loop import (
    GAIN_CODES,
    OUTPUT_RATIOS,
    band_frequency,
    expected_gain_reading,
    fine_for_frequency,
    gain_cases,
    gain_scale_code,
    kdco_at,
    lock_codes,
    nearest_band,
    period,
    scaled_bands,
    tdc_gain,
)
from .params import BANDS, FINE_MAX, FINE_MID, FRACTION_BITS
from .registers import reset_registers
from .settle import Loop, settled_cycle

RESTART_OFFSET_S = 0.6e-9
TRIM_WINDOWS = 8
TRIM_CYCLES = 2
SEARCH_BITS = 5
NEAREST_RESTARTS = 4
GAIN_RESTARTS = 4
# stop and reset, codes, release, baseline and two readings
RESTART_CYCLES = 7
# the D check and both divisions of the gain scaling
SCALE_CYCLES = 7
# TDC reset and the divider's release before the first window, after launch and after the wake wait
LAUNCH_CYCLES = 5
WAKE_RELEASE_CYCLES = 2
LOCK_WINDOW_UNITS = 8
LOCK_CYCLES = 32
RAIL_CYCLES = 64
ACQUIRE_CYCLES = 700
PRELOAD_CYCLES = 4
RELOCK_BOOST_SHIFTS = (1, 2)
RELOCK_CYCLES = 160
# the wake-up bench's criterion, every period within 0.1 % of the final one
WAKE_TOLERANCE = 0.001
GAIN_CASES = (0.75, 1.0, 1.25)
DRIFT_CASES = (0.01, -0.01)
RELOCK_TRIALS = 200
LOCK_CODE_TRIALS = 24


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


def period_reading(params, plant, band, fine, rng, n_ref=None):
    """Decoded N T_DCO - T_REF (TDC units) from the first two DIV edges after a divider restart.

    Each window is read as the logic reads it: sign and stage count, the ring's residue carried and
    its window offset added, a window beyond half a period read as half a period, then the decode.
    """
    t = period(params)
    lsb = params["tdc_lsb_s"]
    offset = params.get("tdc_offset_s", 0.0)
    gain = tdc_gain(params["n_ref"] if n_ref is None else n_ref)
    true_error = params["ratio_n"] / band_frequency(plant, band, fine) - t
    first = rng.uniform(-t / 4, t / 4)
    ring = rng.random()
    position = math.floor(ring)
    decoded = []
    for delta in (first, first + true_error):
        ring += max(min(abs(delta), t / 2) + offset, 0.0) / lsb
        stages = math.floor(ring) - position
        position = math.floor(ring)
        decoded.append(((stages if delta > 0 else -stages) * gain) >> FRACTION_BITS)
    return decoded[1] - decoded[0]


def band_search(params, plant, rng, n_ref=None):
    """Binary search to the band just faster than the target, then the nearer of it and the next slower."""
    band = 0
    for bit in reversed(range(SEARCH_BITS)):
        trial = band | 1 << bit
        if period_reading(params, plant, trial, FINE_MID, rng, n_ref) < 0:
            band = trial
    if band < BANDS - 1:
        faster, slower = (
            np.mean([abs(period_reading(params, plant, candidate, FINE_MID, rng, n_ref)) for _ in range(NEAREST_RESTARTS)])
            for candidate in (band, band + 1)
        )
        if slower < faster:
            band += 1
    return band


def measure_gain(params, plant, band, rng, n_ref=None):
    """D, the mean reading at FINE 128 less that at FINE 384 over four restarts each (TDC units)."""
    slow, fast = (
        np.mean([period_reading(params, plant, band, code, rng, n_ref) for _ in range(GAIN_RESTARTS)])
        for code in GAIN_CODES
    )
    return float(slow - fast)


def search_cycles():
    """REF cycles of band search, the gain measurement (each a divider restart) and the gain scaling."""
    return (SEARCH_BITS + 2 * NEAREST_RESTARTS + 2 * GAIN_RESTARTS) * RESTART_CYCLES + SCALE_CYCLES


def watch_rail(loop, code, railed):
    """Cycles CODE has sat on a FINE rail; after RAIL_CYCLES the loop tries the neighbouring band once.

    A second rail, or one beyond the last band, restarts the logic's calibration, which the model
    leaves as a loop that never settles.
    """
    railed = railed + 1 if code in (0, FINE_MAX) else 0
    if railed < RAIL_CYCLES:
        return railed
    neighbour = loop.band - 1 if code == FINE_MAX else loop.band + 1
    if 0 <= neighbour < BANDS and loop.band_moves == 0:
        loop.band = neighbour
        loop.restart(FINE_MID)
        loop.band_moves += 1
    return 0


@dataclass
class ColdLock:
    time_s: float
    n_ref: int
    band: int
    gain_reading: float
    gain_scale: int
    lock_cycle: int
    phase_error_s: np.ndarray
    fine: np.ndarray
    e: np.ndarray
    start_s: float
    clipped: int


def cold_lock_time(params, rng, plant=None):
    """Bias wait, TDC trim, band search, gain measurement and acquisition to a mean phase error of 20 ps.

    Returns (seconds, trace).
    """
    plant = params if plant is None else plant
    registers = reset_registers()
    t = period(params)
    n_ref = trim_n_ref(params, rng)
    band = band_search(params, plant, rng, n_ref)
    reading = measure_gain(params, plant, band, rng, n_ref)
    start_s = (registers["bias_wait"] + TRIM_WINDOWS * TRIM_CYCLES + search_cycles() + LAUNCH_CYCLES) * t
    if GAIN_RESTARTS * reading < registers["gain_target"]:
        # the logic takes a D4 under GAIN_TARGET for a broken DAC and fails the calibration
        empty = np.array([])
        return math.inf, ColdLock(math.inf, n_ref, band, reading, 0, -1, empty, empty, empty, start_s, 0)
    scale = gain_scale_code(reading, registers["gain_target"])

    offset = rng.uniform(-RESTART_OFFSET_S, RESTART_OFFSET_S)
    loop = Loop(params, band, FINE_MID, FINE_MID, offset, plant=plant, rng=rng, n_ref=n_ref, gain_scale=scale)
    errors, fines, decoded = [], [], []
    inside = railed = 0
    lock_cycle = None
    for cycle in range(ACQUIRE_CYCLES):
        boost = 0 if lock_cycle is not None or not loop.boosts else 1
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
        railed = watch_rail(loop, code, railed)

    errors = np.array(errors)
    settled = settled_cycle(errors) if lock_cycle is not None else None
    time_s = math.inf if settled is None else start_s + settled * t
    trace = ColdLock(
        time_s, n_ref, loop.band, reading, scale, -1 if lock_cycle is None else lock_cycle,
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


def wake_settling(params):
    """(seconds from the enables to the relock's first REF edge, time constant) of the ring's wake-up.

    The logic waits WAKE_WAIT cycles and then releases the divider whether or not the ring has settled,
    so a wake slower than the wait shows as a frequency still rising through the first readings. The
    rise is taken as exponential from zero, reaching the wake-up bench's tolerance at WAKE_S.
    """
    if params["wake_s"] <= 0:
        return None
    start_s = (reset_registers()["wake_wait"] + WAKE_RELEASE_CYCLES) * period(params)
    return start_s, params["wake_s"] / math.log(1 / WAKE_TOLERANCE)


def relock_time(
    params,
    rng,
    gain_case=1.0,
    offset_s=None,
    drift=0.01,
    dac_gain_scale=1.0,
    direction=None,
    boost_cycles=None,
    hold_at_rail=True,
    n=None,
):
    """Relock from standby at ratio N (the set's own by default) after the DCO drifts by DRIFT;
    (seconds to a mean phase error of 20 ps, trace).

    DAC_GAIN_SCALE scales the DAC's curve, and the logic holds the GAIN_SCALE and D it measured on
    that DCO before standby. GAIN_CASE is the loop gain against the scaled one, as a reading D
    low by that factor gives it, preload included. With DIRECTION ("down" or "up") the held codes are
    those of a target at the worst point of a band step, else the lock codes. A random restart
    offset of up to 0.6 ns either way is drawn from RNG unless OFFSET_S is given. The raised gains
    of the first BOOST_CYCLES (the register's by default) apply to the PI filter alone, so another
    controller relocks at its own gains throughout.
    """
    registers = reset_registers()
    if n is not None:
        params = {**params, "ratio_n": n}
    n = params["ratio_n"]
    if direction is None:
        plant = scaled_bands(params, dac_gain_scale=dac_gain_scale)
        band, hold = lock_codes(plant, n)
    else:
        plant, band, target = step_case(params, n, dac_gain_scale, direction)
        hold = fine_for_frequency(plant, band, target)
    reading = expected_gain_reading(params, band, n, plant) / gain_case
    scale = gain_scale_code(reading, registers["gain_target"])
    drifted = scaled_bands(plant, drift=drift)
    offset = rng.uniform(-RESTART_OFFSET_S, RESTART_OFFSET_S) if offset_s is None else offset_s

    loop = Loop(
        params, band, int(round(hold)), hold, offset, plant=drifted, rng=rng, hold_at_rail=hold_at_rail,
        gain_scale=scale, wake=wake_settling(params),
    )
    if boost_cycles is None:
        boost_cycles = registers["boost_cycles"] if loop.boosts else 0
    errors, fines = [], []

    def record(result):
        errors.append(result[0])
        fines.append(result[2])
        return result[1]

    # baseline and the first difference, both discarded
    record(loop.step(update=False))
    record(loop.step(update=False))

    # drift over four cycles into the integrator, through the measured D
    readings = [record(loop.step(update=False)) for _ in range(PRELOAD_CYCLES + 1)]
    slope = (readings[-1] - readings[0]) / PRELOAD_CYCLES
    loop.preload(slope * (GAIN_CODES[1] - GAIN_CODES[0]) / reading)
    fines[-1] = loop.hold()

    kp_boost, ki_boost = RELOCK_BOOST_SHIFTS
    railed = 0
    for cycle in range(RELOCK_CYCLES):
        boosted = cycle < boost_cycles
        record(loop.step(kp_boost=kp_boost if boosted else 0, ki_boost=ki_boost if boosted else 0))
        railed = watch_rail(loop, fines[-1], railed)

    errors = np.array(errors)
    settled = settled_cycle(errors)
    time_s = math.inf if settled is None else (registers["wake_wait"] + WAKE_RELEASE_CYCLES + settled) * period(params)
    trace = {
        "phase_error_s": errors,
        "fine": np.array(fines),
        "ratio_n": n,
        "band": band,
        "final_band": loop.band,
        "band_moves": loop.band_moves,
        "hold": hold,
        "gain_reading": reading,
        "gain_scale": scale,
        "offset_s": offset,
        "clipped": loop.clipped,
    }
    return time_s, trace


def relock_trials(params, n=None, seed=1, trials=RELOCK_TRIALS, lock_code_trials=LOCK_CODE_TRIALS,
                  boost_cycles=None, hold_at_rail=True):
    """Every relock trial at ratio N, as case dicts in the order run.

    TRIALS put the target at the worst point of a band step with the DAC gain 20% low, then
    LOCK_CODE_TRIALS start from N's own lock codes in the tuning table as measured. Each takes the
    loop gain nominal and +-25% about the scaled one, a drift of +-1% and a random restart offset.
    """
    n = params["ratio_n"] if n is None else n
    rng = np.random.default_rng(seed)
    stepped = [(gain, drift, direction, 0.8) for gain in GAIN_CASES for drift in DRIFT_CASES
               for direction in ("down", "up")]
    own = [(gain, drift, None, 1.0) for gain in GAIN_CASES for drift in DRIFT_CASES]
    plan = [stepped[trial % len(stepped)] for trial in range(trials)]
    plan += [own[trial % len(own)] for trial in range(lock_code_trials)]
    cases = []
    for gain, drift, direction, dac_gain_scale in plan:
        time_s, trace = relock_time(
            params,
            rng,
            gain,
            None,
            drift,
            dac_gain_scale=dac_gain_scale,
            direction=direction,
            boost_cycles=boost_cycles,
            hold_at_rail=hold_at_rail,
            n=n,
        )
        cases.append({
            "time_s": time_s,
            "ratio_n": n,
            "gain_scale": gain,
            "drift": drift,
            "direction": direction or "lock codes",
            "dac_gain_scale": dac_gain_scale,
            "offset_s": trace["offset_s"],
            "band": trace["band"],
            "band_moves": trace["band_moves"],
            "fine_span": (int(trace["fine"].min()), int(trace["fine"].max())),
        })
    return cases


def relock_worst(params, seed=1, trials=RELOCK_TRIALS, boost_cycles=None, hold_at_rail=True, n=None,
                 lock_code_trials=LOCK_CODE_TRIALS):
    """Worst of relock_trials at ratio N (the set's own by default)."""
    worst = None
    for case in relock_trials(params, n, seed, trials, lock_code_trials, boost_cycles, hold_at_rail):
        worst = greatest(worst, case, "time_s")
    return worst


def relock_cases(params, ratios=OUTPUT_RATIOS, seed=1, trials=RELOCK_TRIALS, lock_code_trials=LOCK_CODE_TRIALS):
    """The worst relock trial for every ratio and loop-gain case, in the margins' order of cases
    (each ratio nominal, then low and high)."""
    cases = []
    for n in ratios:
        worst = {}
        for case in relock_trials(params, n, seed, trials, lock_code_trials):
            worst[case["gain_scale"]] = greatest(worst.get(case["gain_scale"]), case, "time_s")
        for name, scale in gain_cases():
            cases.append({**worst[scale], "gain_case": name})
    return cases
