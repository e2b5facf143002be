"""DCO wake-up: the bias and the ring from standby to a steady ring."""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import dco
from benches.common import ROOT, SimulationError, corner_named, cpu_minutes, read_wrdata, run_ngspice, write_deck

WAKE_DECK = ROOT / "benches" / "wake.sp"
WAKE_DATA = "wake.dat"
LEVELS = ["phases.sp", "dco.sp", "divider.sp"]

# the band nearest 4 GHz at FINE 256 in each corner's band table
BAND_NEAR_4GHZ = {"tt": 11, "ss_hot": 5, "ff_cold": 20}
FINE = 256

PERIOD_TOLERANCE = 0.005
BIAS_TOLERANCE = 0.01
FINAL_PERIODS = 3
STEADY_PERIODS = 6

# The standby state settles from a supply ramp before the enables rise, because the dump node
# charges during the ramp and takes several nanoseconds to decay.
STANDBY_S = 6e-9
WAKE_RUN_S = 4e-9
MAX_STEP = "5p"
OPTIONS = ".option method=trap chgtol=1e-16"


MeasureError = dco.MeasureError


def _vector(values, name, minimum=2):
    return dco._vector(values, name, minimum)


def cycle_means(time, values, edges):
    """Time average of VALUES over each cycle between consecutive EDGES."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points_t = np.concatenate([[start], time[inside], [stop]])
        points_v = np.interp(points_t, time, values)
        means.append(np.trapezoid(points_v, points_t) / (stop - start))
    return np.asarray(means)


def wake_time(time, difference, bias, enable, vdd):
    """Time from the enable's rising edge to the ring cycle from which every period is within
    PERIOD_TOLERANCE of the final period and the bias, averaged over each cycle, within
    BIAS_TOLERANCE of its final value; the final values are the means of the last FINAL_PERIODS."""
    time = _vector(time, "time")
    difference = _vector(difference, "ring difference")
    bias = _vector(bias, "bias")
    enable = _vector(enable, "enable")
    if not time.size == difference.size == bias.size == enable.size:
        raise MeasureError("the waveforms differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    enabled = dco.rising_edges(time, enable, vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"the enable rises {enabled.size} times, expected once")
    t_enable = float(enabled[0])
    edges = dco.rising_edges(time, difference, 0.0)
    edges = edges[edges > t_enable]
    if edges.size < FINAL_PERIODS + STEADY_PERIODS + 1:
        raise MeasureError(f"only {edges.size} ring cycles after the enable")

    periods = np.diff(edges)
    levels = cycle_means(time, bias, edges)
    final_period = periods[-FINAL_PERIODS:].mean()
    if time[-1] - edges[-1] > 2 * final_period:
        raise MeasureError(f"the ring stops at {edges[-1]:g} s, before the end of the run")
    final_bias = levels[-FINAL_PERIODS:].mean()
    good = (np.abs(periods - final_period) <= PERIOD_TOLERANCE * final_period) & \
           (np.abs(levels - final_bias) <= BIAS_TOLERANCE * abs(final_bias))
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if periods.size - first < STEADY_PERIODS:
        raise MeasureError(f"the ring is steady for only {periods.size - first} cycles at the end of the run")
    return {
        "wake_s": float(edges[first] - t_enable),
        "enable_s": t_enable,
        "final_hz": float(1.0 / final_period),
        "final_bias_v": float(final_bias),
        "steady_cycles": int(periods.size - first),
    }


def read_wake(folder, vdd):
    data = read_wrdata(Path(folder) / WAKE_DATA)
    if data.ndim != 2 or data.shape[1] != 6:
        raise SimulationError(f"{WAKE_DATA} has {data.shape[1]} columns, expected 6")
    time, r0p, r0n, vbp, dco_en, bias_en = data.T
    result = wake_time(time, r0p - r0n, vbp, dco_en, vdd)
    if dco.rising_edges(time, bias_en, vdd / 2).size != 1:
        raise MeasureError("bias_en does not rise once with dco_en")
    return result


def wake_body(band, fine, standby=STANDBY_S, run=WAKE_RUN_S, step=MAX_STEP):
    dco.code_bits(band, fine)
    stop = standby + run
    lines = [
        f".param band={band} fine={fine} t_enable={standby:.12g} stop={stop:.12g} maxstep={step}",
        OPTIONS,
        ".tran {maxstep} {stop} uic",
        f".include {WAKE_DECK}",
    ]
    return "\n".join(lines)


def measure(corner, folder, band=None, fine=FINE):
    """Wake time of the bias and the DCO at the band nearest 4 GHz, from standby settled by a transient."""
    if band is None:
        if corner.name not in BAND_NEAR_4GHZ:
            raise ValueError(f"no band near 4 GHz known for corner {corner.name}; give one")
        band = BAND_NEAR_4GHZ[corner.name]
    cells = dco.dco_cells(LEVELS, (dco.LANE_CELL,))
    deck = write_deck(Path(folder), "wake", f"dco wake-up band {band} fine {fine}", corner, wake_body(band, fine),
                      cells=cells, levels=LEVELS)
    log = run_ngspice(deck)
    result = read_wake(deck.parent, corner.vdd)
    result.update({"band": band, "fine": fine, "steps": dco.accepted_steps(log)})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO wake-up from standby at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int, default=FINE)
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    folder = Path(args.folder or ROOT / "build" / "runs" / f"wake-{args.corner}")
    try:
        result = measure(corner, folder, args.band, args.fine)
    except (SimulationError, MeasureError) as error:
        print(f"wake: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.3f}")
        return 1
    print(f"band = {result['band']}")
    print(f"fine = {result['fine']}")
    print(f"final_ghz = {result['final_hz'] / 1e9:.4f}")
    print(f"wake_ns = {result['wake_s'] * 1e9:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
