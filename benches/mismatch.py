"""Spacing error of the eight phases over fixed mismatch seeds, each seed tuned to 3.5 GHz."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dco
from benches.common import (ROOT, Corner, SimulationError, background_priority, check_log, cpu_minutes, read_wrdata,
                            workers, write_deck)
from benches.phases import PHASES, crossings, step_cost

SEED_DECK = ROOT / "benches" / "mismatch_seed.sp"
DATA_FILE = "phases.dat"
SEEDS = tuple(range(1, 41))
TARGET_HZ = 3.5e9
TUNE_TOLERANCE = 0.02

# first run: band 15 at mid-scale is 3.50 GHz in the DCO's typical tuning table
FIRST_BAND = 15
FIRST_FINE = 256

# the DCO's frequency goes as (1 + FINE_GAIN*fine) / (1 + BAND_STEP*band), fitted to that table
FINE_GAIN = 4.16e-4
BAND_STEP = 0.037
FINE_LOW = 32
FINE_HIGH = 479

# record lengths and step limits, from the known-answer run in the phase budget note
SETTLE_S = 0.4e-9
FIRST_START_S = 0.2e-9
FIRST_PERIODS = 2.5
SLOWEST_HZ = 0.65 * TARGET_HZ
SPACING_CYCLES = 3
FIRST_MAX_STEP = "5p"
SPACING_MAX_STEP = "3p"


# measurement

def phase_edges(time, phase_waves, level):
    """Rising edges of PH[0..7] and the next PH[0], one row per PH[0] cycle."""
    if len(phase_waves) != 8:
        raise SimulationError(f"need eight phases, got {len(phase_waves)}")
    edges = [crossings(time, wave, level) for wave in phase_waves]
    for k, found in enumerate(edges):
        if found.size < 2:
            raise SimulationError(f"PH{k} has {found.size} rising edges")
    rows = []
    first = edges[0]
    for start, stop in zip(first[:-1], first[1:]):
        row = [start]
        for k in range(1, 8):
            later = edges[k][edges[k] >= start]
            if later.size == 0 or later[0] >= stop:
                if later.size == 0 and not rows:
                    raise SimulationError(f"PH{k} has no rising edge after PH0")
                if later.size == 0:
                    break
                raise SimulationError(f"PH{k} has no rising edge between PH0 edges at {start:.4g} s")
            row.append(later[0])
        else:
            row.append(stop)
            rows.append(row)
    if not rows:
        raise SimulationError("no complete cycle of the eight phases")
    return np.array(rows)


def spacing_errors(rows):
    """PH[k+1] - PH[k] - T/8 for k = 0..7, averaged over the cycles in ROWS (PH[8] is the next PH[0])."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 9 or rows.shape[0] < 1:
        raise SimulationError("edge rows must have nine columns")
    spacing = np.diff(rows, axis=1)
    period = rows[:, 8] - rows[:, 0]
    return np.mean(spacing - period[:, None] / 8, axis=0)


def spacing_statistics(errors):
    """Mean and sigma of each spacing over seeds, and the figure: the largest |mean| + 3 sigma."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 8 or errors.shape[0] < 2:
        raise SimulationError("need at least two seeds of eight spacings")
    if not np.all(np.isfinite(errors)):
        raise SimulationError("spacing errors are not finite")
    mean = errors.mean(axis=0)
    sigma = errors.std(axis=0, ddof=1)
    return {"mean": mean, "sigma": sigma, "figure": float(np.max(np.abs(mean) + 3 * sigma))}


def model_frequency(scale, band, fine):
    return scale * (1 + FINE_GAIN * fine) / (1 + BAND_STEP * band)


def corrective_code(band, fine, measured_hz, target_hz=TARGET_HZ):
    """Band and FINE that the tuning model gives for TARGET_HZ from one measured point.

    The band is kept when its FINE stays inside FINE_LOW..FINE_HIGH, else the band whose FINE
    falls nearest mid-scale is taken."""
    if not np.isfinite(measured_hz) or measured_hz <= 0:
        raise SimulationError(f"measured frequency {measured_hz} is not a positive number")
    if not 0 <= band < dco.BANDS or not 0 <= fine <= 511:
        raise SimulationError(f"band {band} or fine {fine} out of range")
    scale = measured_hz * (1 + BAND_STEP * band) / (1 + FINE_GAIN * fine)

    def fine_for(candidate):
        return int(round((target_hz / scale * (1 + BAND_STEP * candidate) - 1) / FINE_GAIN))

    kept = fine_for(band)
    if FINE_LOW <= kept <= FINE_HIGH:
        return band, kept
    options = [(abs(fine_for(b) - 256), b) for b in range(dco.BANDS) if FINE_LOW <= fine_for(b) <= FINE_HIGH]
    if not options:
        raise SimulationError(f"no band reaches {target_hz / 1e9:.3f} GHz from {measured_hz / 1e9:.3f} GHz")
    chosen = min(options)[1]
    return chosen, fine_for(chosen)


def read_phases(path):
    """Time and the eight phase waves of a wrdata file written with wr_singlescale."""
    data = read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 1 + len(PHASES):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {1 + len(PHASES)}")
    return data[:, 0], [data[:, 1 + k] for k in range(len(PHASES))]


def ph0_frequency(time, wave, level, start):
    """Mean frequency of PH0's rising edges after START."""
    edges = crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise SimulationError(f"PH0 has {edges.size} rising edges after {start:g} s")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# runs

def run_deck(deck):
    """Run one deck in its own folder, one thread; return its log and the child's CPU seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck.name}; see {log}")
    check_log(text)
    return text, usage.ru_utime + usage.ru_stime


def seed_body(band, fine, stop, max_step):
    return "\n".join([
        f".param band={band} fine={fine}",
        f".param stop={stop:g} maxstep={max_step}",
        f".include {SEED_DECK}",
    ])


def run_point(corner, folder, seed, band, fine, stop, max_step, mismatch=1.0):
    """One transient of the seed at BAND and FINE: the phase waves, its CPU seconds and steps."""
    deck = write_deck(folder, "seed", f"mismatch seed {seed}, band {band}, fine {fine}", corner,
                      seed_body(band, fine, stop, max_step), cells=dco.dco_cells(extra=(dco.LANE_CELL,)), levels=dco.LEVELS,
                      seed=seed, mismatch=mismatch)
    log, seconds = run_deck(deck)
    time, waves = read_phases(Path(folder) / DATA_FILE)
    return time, waves, {"cpu_s": seconds, "steps": int(step_cost(log)["steps"])}


def spacing_of(time, waves, level, cycles, start=SETTLE_S):
    """Spacing errors (s) over the first CYCLES complete cycles after START, and their mean period."""
    keep = time >= start
    rows = phase_edges(time[keep], [wave[keep] for wave in waves], level)
    if rows.shape[0] < cycles:
        raise SimulationError(f"{rows.shape[0]} complete cycles after {start:g} s, expected {cycles}")
    rows = rows[:cycles]
    return spacing_errors(rows), float(np.mean(rows[:, 8] - rows[:, 0]))


def tuning_miss(frequency_hz, target_hz=TARGET_HZ, tolerance=TUNE_TOLERANCE):
    """Why a tuned frequency does not count, or None when it lies within TOLERANCE of TARGET_HZ."""
    if not np.isfinite(frequency_hz) or frequency_hz <= 0:
        return f"tuned frequency {frequency_hz} is not a positive number"
    if abs(frequency_hz / target_hz - 1) > tolerance:
        return f"tuned to {frequency_hz / 1e9:.4f} GHz, outside {tolerance:.0%} of {target_hz / 1e9:g} GHz"
    return None


def run_seed(corner, folder, seed, mismatch=1.0):
    """First run at the chosen code, one corrective run at the code the tuning model gives, and the spacings.

    Returns the spacing errors (None if the seed failed), the record of its runs and the failure, if any."""
    folder = Path(folder) / f"seed{seed:02d}"
    level = corner.vdd / 2
    runs = []
    try:
        stop = FIRST_START_S + FIRST_PERIODS / SLOWEST_HZ
        time, waves, cost = run_point(corner, folder / "first", seed, FIRST_BAND, FIRST_FINE, stop,
                                      FIRST_MAX_STEP, mismatch)
        first_hz = ph0_frequency(time, waves[0], level, FIRST_START_S)
        runs.append({"seed": seed, "run": "first", "band": FIRST_BAND, "fine": FIRST_FINE, "ghz": first_hz / 1e9,
                     **cost})

        band, fine = corrective_code(FIRST_BAND, FIRST_FINE, first_hz)
        stop = SETTLE_S + (SPACING_CYCLES + 1.2) / (TARGET_HZ * (1 - TUNE_TOLERANCE))
        time, waves, cost = run_point(corner, folder / "tuned", seed, band, fine, stop, SPACING_MAX_STEP, mismatch)
        errors, period = spacing_of(time, waves, level, SPACING_CYCLES)
        runs.append({"seed": seed, "run": "tuned", "band": band, "fine": fine, "ghz": 1e-9 / period, **cost})
    except SimulationError as error:
        return None, runs, f"seed {seed}: {error}"
    miss = tuning_miss(1 / period)
    if miss:
        return None, runs, f"seed {seed}: {miss}"
    return errors, runs, None


def measure_spacing(corner, folder, seeds=SEEDS, workers=2):
    """Spacing statistics (ps) over SEEDS, every seed tuned to TARGET_HZ, the record of every run and the
    failures; the statistics are left out when any seed failed."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_seed, corner, folder, seed) for seed in seeds]
        results = [job.result() for job in jobs]
    runs = [run for result in results for run in result[1]]
    failures = [result[2] for result in results if result[2]]
    if failures:
        return {"runs": runs, "failures": failures}
    errors = np.array([result[0] for result in results]) * 1e12
    return {"errors_ps": errors, "runs": runs, "failures": [], **spacing_statistics(errors)}


def main():
    corner = Corner.from_env()
    try:
        count = workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    background_priority()
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / f"mismatch-{corner.name}")
    try:
        result = measure_spacing(corner, folder, workers=count)
    except SimulationError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    if not result["failures"]:
        for k, (mean, sigma) in enumerate(zip(result["mean"], result["sigma"])):
            print(f"spacing{k}_mean_ps = {mean:.4f}")
            print(f"spacing{k}_sigma_ps = {sigma:.4f}")
        print(f"spacing_error_ps = {result['figure']:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print("runs:")
    for run in result["runs"]:
        print(f"  seed {run['seed']:2d} {run['run']:5s} band {run['band']:2d} fine {run['fine']:3d} "
              f"{run['ghz']:.4f} GHz {run['cpu_s']:6.1f} s {run['steps']:5d} steps")
    for failure in result["failures"]:
        print(f"mismatch bench failed: {failure}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
