"""Divider count check: RATIO stepped 14 to 17 at the DCO's slowest and fastest frequency of a corner."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import (ROOT, SimulationError, corner_named, cpu_minutes, run_ngspice_timed, workers,
                            write_deck)

DECK = ROOT / "benches" / "divider_ratios.sp"
DATA = "divider_ratios.dat"
LEVELS = ["divider.sp"]
LEAF_CELLS = ["tspc_prescaler", "static_counter", "retime_flop", "bit_buffer"]
BENCH_CELLS = ["enable_inverter", "phase_buffer", "sync_flop", "reset_flop"]
WAVES = ("v(r0p)", "v(r0n)", "v(div)")
LOW_RATIOS = (14, 15, 16, 17)
HIGH_RATIOS = (17, 16, 15, 14)
# the period in flight at a change and the next one may mix the old and the new ratio, so two
# periods are skipped after the release and after each change, and two more are counted
SETTLE_PERIODS = 2
COUNT_PERIODS = 2
# linear edges of a fifth of the period, 10 to 90 % in 0.16 of it; the ring's own took 0.14 at
# both ends of the range at tt
EDGE_FRACTION = 0.2
# At 8 ps the run stopped on "timestep too small" at the divider clock buffer's first edge, at 5 ps
# it ran through. A run that still stalls is run once more at half the step.
MAX_STEP = 5e-12
SETTLE_S = 0.5e-9
# room for the release latency, two cycles at tt
RELEASE_CYCLES = 8
# The release and every RATIO change come 0.3 of a period after a rising edge starts, clear of
# the clock's corners: with the release on a falling edge ngspice stopped on "timestep too small".
CHANGE_PHASE = 0.3
# the DCO's range ends when no band table is at hand: the slowest band at FINE 0, the fastest at 511
RANGE_ENDS = ((31, 0), (0, 511))


def divider_cells():
    """Leaf cells of spice/divider.sp."""
    return list(LEAF_CELLS)


@dataclass
class Segment:
    start_s: float
    frequency_hz: float
    ratio: int


def edges(time, wave, level, rising=True):
    """Times where WAVE crosses LEVEL in one direction, interpolated linearly between samples."""
    time = _series(time, "time")
    wave = _series(wave, "wave")
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be of equal length, two samples at least")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    return values


def _edge_times(values, name, least=0):
    values = _series(values, name)
    if values.size < least:
        raise ValueError(f"{name} has {values.size} edges, {least} needed")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} does not increase")
    return values


def clock_counts(clk_edges, div_edges):
    """Rising clk edges in (div[k], div[k + 1]] for every DIV period."""
    clk_edges = _edge_times(clk_edges, "clk edges", 2)
    div_edges = _edge_times(div_edges, "div edges")
    if div_edges.size and (div_edges[0] < clk_edges[0] or div_edges[-1] > clk_edges[-1]):
        raise ValueError("div edges lie outside the clk record")
    after = np.searchsorted(clk_edges, div_edges, side="right")
    return np.diff(after)


# plan of a run

def plan(frequency, swing, ratios, max_step=MAX_STEP):
    """Segments of one run at FREQUENCY with RATIOS in turn, and the deck's .param values."""
    for name, value in (("frequency", frequency), ("swing", swing)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value}")
    if len(ratios) != len(LOW_RATIOS) or any(ratio not in LOW_RATIOS for ratio in ratios):
        raise ValueError(f"a run steps through four ratios of 14 to 17, not {ratios}")
    period = 1 / frequency
    release = (math.ceil(max(SETTLE_S, 4 * period) / period) + CHANGE_PHASE) * period
    segments, start = [], release
    for k, ratio in enumerate(ratios):
        segments.append(Segment(start, frequency, ratio))
        start += segment_cycles(ratio, k == 0) * period
    params = {"period": period, "edge": EDGE_FRACTION * period, "swing": swing, "release": release,
              "maxstep": max_step, "stop": start}
    for k, segment in enumerate(segments):
        params[f"ratio{k + 1}"] = segment.ratio
        if k:
            params[f"at{k + 1}"] = segment.start_s
    return segments, params


def segment_cycles(ratio, first=False):
    """Clock cycles of one ratio's segment; a skipped period may last as long as the largest ratio,
    and the first segment also holds the release latency."""
    return SETTLE_PERIODS * max(LOW_RATIOS) + COUNT_PERIODS * ratio + (RELEASE_CYCLES if first else 2)


def param_lines(params):
    return [".param " + " ".join(f"{name}={value:.12g}" for name, value in params.items())]


# measurement

def read_waves(path, names=WAVES):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as stream:
        header = stream.readline().split()
    if header[1:] != list(names):
        raise SimulationError(f"{path.name} holds columns {header}, expected time and {list(names)}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise SimulationError(f"{path.name} does not parse: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 1 + len(names):
        raise SimulationError(f"{path.name} has shape {data.shape}, {1 + len(names)} columns expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data[:, 0], {name: data[:, 1 + k] for k, name in enumerate(names)}


def segment_counts(time, waves, vdd, segments):
    """For each segment, the DCO-cycle count of every DIV period that ends in it, in order.

    DCO cycles are the rising crossings of r0p over r0n; DIV edges are taken from the release on."""
    if not segments or any(b.start_s <= a.start_s for a, b in zip(segments, segments[1:])):
        raise ValueError("segments must be given in time order")
    clock = edges(time, waves["v(r0p)"] - waves["v(r0n)"], 0.0)
    if clock.size < 2:
        raise SimulationError(f"the clock crossed {clock.size} times")
    div = edges(time, waves["v(div)"], vdd / 2)
    div = div[(div > segments[0].start_s) & (div <= clock[-1])]
    counts = clock_counts(clock, div) if div.size > 1 else np.zeros(0, dtype=int)
    ends = div[1:]
    bounds = [segment.start_s for segment in segments] + [math.inf]
    return [counts[(ends >= low) & (ends < high)] for low, high in zip(bounds, bounds[1:])]


def count_errors(counts, segments, settle=SETTLE_PERIODS, least=COUNT_PERIODS):
    """DIV periods whose count differs from the segment's ratio, after SETTLE periods in each segment;
    a segment with fewer than LEAST periods left counts each missing one as an error too."""
    if len(counts) != len(segments):
        raise ValueError(f"{len(counts)} count lists for {len(segments)} segments")
    errors = []
    for segment, found in zip(segments, counts):
        checked = np.asarray(found)[settle:]
        errors.append(int(np.count_nonzero(checked != segment.ratio)) + max(0, least - checked.size))
    return errors


def measure(time, waves, vdd, segments):
    counts = segment_counts(time, waves, vdd, segments)
    errors = count_errors(counts, segments)
    return {
        "count_errors": int(sum(errors)),
        "segments": [{"start_s": s.start_s, "frequency_hz": s.frequency_hz, "ratio": s.ratio,
                      "counts": [int(c) for c in found], "errors": e}
                     for s, found, e in zip(segments, counts, errors)],
    }


# runs

def run(corner, folder, frequency, swing, ratios):
    """One run of the deck; the counts and errors of every segment and the run's CPU seconds."""
    folder = Path(folder)
    cpu = 0.0
    for step in (MAX_STEP, MAX_STEP / 2):
        segments, params = plan(frequency, swing, ratios, step)
        body = "\n".join(param_lines(params) + [f".include {DECK}"])
        deck = write_deck(folder, "divider_ratios", f"divider count at {frequency / 1e9:.4g} GHz", corner, body,
                          cells=divider_cells() + BENCH_CELLS, levels=LEVELS)
        try:
            cpu += run_ngspice_timed(deck)[1]
            break
        except SimulationError as error:
            cpu += getattr(error, "cpu_seconds", 0.0)
            if step < MAX_STEP or not _stalled(deck):
                raise
    time, waves = read_waves(folder / DATA)
    if time[-1] < params["stop"] - params["maxstep"]:
        raise SimulationError(f"{DATA} ends at {time[-1]:g} s, before {params['stop']:g} s")
    result = measure(time, waves, corner.vdd, segments)
    result.update(cpu_seconds=cpu, frequency_ghz=frequency / 1e9, swing_v=swing, max_step_ps=step * 1e12)
    return result


def _stalled(deck):
    log = Path(deck).with_suffix(".log")
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def check(corner, folder, low, high):
    """Count errors over a run at each end of the range; LOW and HIGH are (frequency, swing) pairs."""
    folder = Path(folder)
    jobs = [(folder / "low", *low, LOW_RATIOS), (folder / "high", *high, HIGH_RATIOS)]
    with ThreadPoolExecutor(max_workers=min(2, workers())) as pool:
        runs = list(pool.map(lambda job: run(corner, *job), jobs))
    return {"count_errors": total_errors(runs), "cpu_seconds": sum(r["cpu_seconds"] for r in runs), "runs": runs}


def total_errors(runs):
    """Count errors summed over the runs at both ends of the range, which must both be there."""
    frequencies = sorted(r["frequency_ghz"] for r in runs)
    if len(runs) != 2 or frequencies[0] >= frequencies[1]:
        raise ValueError(f"one run at each end of the range is needed, not runs at {frequencies} GHz")
    return int(sum(r["count_errors"] for r in runs))


def range_ends(points, low_ghz, high_ghz):
    """The band table's slowest and fastest points, which must be its dco_low_ghz and dco_high_ghz."""
    rated = [point for point in points if math.isfinite(point.get("freq_hz", math.nan))]
    if not rated:
        raise ValueError("the band table holds no point")
    slowest = min(rated, key=lambda point: point["freq_hz"])
    fastest = max(rated, key=lambda point: point["freq_hz"])
    for point, figure in ((slowest, low_ghz), (fastest, high_ghz)):
        if not math.isclose(point["freq_hz"] / 1e9, figure, rel_tol=1e-9):
            raise ValueError(f"band {point['band']} FINE {point['fine']} runs at {point['freq_hz'] / 1e9:g} GHz, "
                             f"the table's end is {figure:g} GHz")
    return slowest, fastest


def check_table(corner, folder, table):
    """The deck at the band table's dco_low_ghz and dco_high_ghz, each with the ring's swing there."""
    slowest, fastest = range_ends(table["points"], table["dco_low_ghz"], table["dco_high_ghz"])
    return check(corner, folder, (slowest["freq_hz"], slowest["vtop_v"]), (fastest["freq_hz"], fastest["vtop_v"]))


def main(argv=None):
    from benches import dco

    parser = argparse.ArgumentParser(description="divider count at the DCO's range ends, outside the blocks bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    folder = Path(args.folder)
    slowest, fastest = dco.tuning_points(corner, folder / "dco", list(RANGE_ENDS), 1)
    result = check(corner, folder, (slowest["freq_hz"], slowest["vtop_v"]), (fastest["freq_hz"], fastest["vtop_v"]))
    for segment in (segment for one in result["runs"] for segment in one["segments"]):
        print(f"{segment['frequency_hz'] / 1e9:.4g} GHz, N = {segment['ratio']}: counts {segment['counts']}, "
              f"{segment['errors']} errors")
    print(f"divider_count_errors = {result['count_errors']}")
    print(f"divider_cpu_minutes = {result['cpu_seconds'] / 60:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")
    return 0 if result["count_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
