"""Spacing error of the eight phases over fixed mismatch seeds."""

import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dco
from benches.common import Corner, SimulationError, write_deck
from benches.phases import PHASES, crossings, period_of, run_ngspice, tune_ring, waves, write_phase_deck

TARGET_GHZ = 3.5
SETTLE = 1.6e-9
CYCLES = 4
# mismatch moves the DCO by up to about a fifth, so each run is long enough for CYCLES periods at 75 %
SLOWEST = 0.75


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


def dco_body(band, fine, stop, record):
    """The DCO (ring, DAC, bands, replica bias and phase path) at fixed codes, with the lane loads."""
    lines = ["vsupply vdd 0 pwl(0 0 20p {vdd})"]
    for pin in ("bias_en", "dco_en", "ph_en"):
        lines.append(f"v{pin} {pin}_src 0 pwl(0 0 20p {{vdd}})")
        lines.append(f"xdrive_{pin} 0 vdd {pin}_src {pin} {dco.KIT_BUFFER}")
        lines.append(f"cw_{pin} {pin} 0 {{0.15f*wire*cscale}}")
    lines += dco.code_sources(band, fine)
    lines.append(dco.dco_instance())
    lines += dco.lane_loads()
    lines += [
        ".ic v(xdco.r0p)=0.3 v(xdco.r0n)=0",
        ".option method=trap",
        f".tran 1p {stop:g} 0 1p uic",
        ".control",
        "run",
        "rusage all",
        "wrdata waves.txt " + " ".join(record),
        ".endc",
    ]
    return "\n".join(lines)


class DcoCodes:
    """Band and fine code of the DCO in place of a fixed ring bias."""

    def __init__(self, band, fine=256):
        self.band = band
        self.fine = fine


def write_spacing_deck(folder, name, corner, setting, stop, record, seed=None, mismatch=0.0):
    if isinstance(setting, DcoCodes):
        body = dco_body(setting.band, setting.fine, stop, record)
        return write_deck(folder, name, "phase spacing", corner, body, cells=dco.dco_cells(), levels=dco.LEVELS,
                          seed=seed, mismatch=mismatch)
    return write_phase_deck(folder, name, corner, setting, stop, record, seed=seed, mismatch=mismatch)


def dco_frequency(corner, folder, band, fine=256):
    record = ["v(ph0)"]
    deck = write_spacing_deck(Path(folder) / f"band{band:02d}", "band", corner, DcoCodes(band, fine), SETTLE + 1.2e-9,
                              record)
    run_ngspice(deck)
    time, wave = waves(deck.parent, record)
    keep = time >= SETTLE
    return 1e-9 / period_of(time[keep], wave["v(ph0)"][keep], corner.vdd / 2)


def find_band(corner, folder, target_ghz=TARGET_GHZ, fine=256):
    """The band at FINE whose frequency is nearest TARGET_GHZ; frequency falls as the band rises."""
    low, high = 0, dco.BANDS - 1
    found = {}

    def measure(band):
        if band not in found:
            found[band] = dco_frequency(corner, folder, band, fine)
        return found[band]

    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) > target_ghz:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(measure(b) - target_ghz))
    if abs(measure(band) - target_ghz) > 0.05 * target_ghz:
        raise SimulationError(f"no band near {target_ghz} GHz (band {band} runs at {measure(band):.3f} GHz)")
    return DcoCodes(band, fine), measure(band)


def run_seed(corner, folder, setting, seed, cycles=CYCLES):
    """Spacing errors (s) of one seed, averaged over CYCLES periods after the settling time."""
    record = [f"v({phase})" for phase in PHASES]
    stop = SETTLE + (cycles + 1.5) / (SLOWEST * TARGET_GHZ * 1e9)
    deck = write_spacing_deck(Path(folder) / f"seed{seed}", "spacing", corner, setting, stop, record,
                              seed=seed, mismatch=1.0)
    run_ngspice(deck)
    time, wave = waves(deck.parent, record)
    keep = time >= SETTLE
    rows = phase_edges(time[keep], [wave[name][keep] for name in record], corner.vdd / 2)
    if rows.shape[0] < cycles:
        raise SimulationError(f"seed {seed}: {rows.shape[0]} complete cycles, expected {cycles}")
    return spacing_errors(rows[:cycles]), float(np.mean(rows[:, 8] - rows[:, 0]))


def measure_spacing(corner, folder, seeds=40, workers=2, setting=None):
    """Spacing statistics over seeds 1..SEEDS with the DCO's band near 3.5 GHz (figures in ps).

    SETTING may instead be a RingBias, the four ring stages at a fixed bias without the DCO's DAC and bands."""
    folder = Path(folder)
    if setting is None:
        setting, frequency = find_band(corner, folder / "band")
    else:
        setting, frequency = tune_ring(corner, folder, TARGET_GHZ, bias=setting)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_seed, corner, folder, setting, seed) for seed in range(1, seeds + 1)]
        results = [job.result() for job in jobs]
    errors = np.array([result[0] for result in results]) * 1e12
    stats = spacing_statistics(errors)
    return {
        "spacing_error_ps": stats["figure"],
        "sigma_ps": stats["sigma"],
        "mean_ps": stats["mean"],
        "errors_ps": errors,
        "period_ps": float(np.mean([result[1] for result in results])) * 1e12,
        "ring_ghz": frequency,
        "setting": setting,
    }


def main():
    corner = Corner.from_env()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ishlock-mismatch-")
    try:
        result = measure_spacing(corner, folder)
    except SimulationError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    setting = result["setting"]
    if isinstance(setting, DcoCodes):
        print(f"band = {setting.band}")
        print(f"fine = {setting.fine}")
    print(f"ring_ghz = {result['ring_ghz']:.4f}")
    for k, (mean, sigma) in enumerate(zip(result["mean_ps"], result["sigma_ps"])):
        print(f"spacing{k}_mean_ps = {mean:.4f}")
        print(f"spacing{k}_sigma_ps = {sigma:.4f}")
    print(f"spacing_error_ps = {result['spacing_error_ps']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
