"""DCO wake-up: the ring from standby, its bias running, to a steady ring."""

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
BAND_NEAR_4GHZ = {"tt": 10, "ss_hot": 3, "ff_cold": 20}
FINE = 256

FREQUENCY_TOLERANCE = 0.001
FINAL_PERIODS = 4
STEADY_PERIODS = 8
# the gate line must be still over the last nanosecond of standby, and the standby supply
# current is averaged over the same stretch
STILL_S = 1e-9
STILL_V = 1e-3

# The bias starts just after the supply ramp and settles in standby before dco_en rises, because the
# dump node and the reference mirror start from zero in this deck.
BIAS_START_S = 0.1e-9
STANDBY_S = 8e-9
WAKE_RUN_S = 6e-9
MAX_STEP = "5p"
OPTIONS = ".option method=trap chgtol=1e-16"


MeasureError = dco.MeasureError


def _vector(values, name, minimum=2):
    return dco._vector(values, name, minimum)


def _checked(time, columns):
    time = _vector(time, "time")
    checked = []
    for name, values in columns.items():
        values = _vector(values, name)
        if values.size != time.size:
            raise MeasureError(f"{name} and time differ in length")
        checked.append(values)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, checked


def enable_time(time, enable, vdd):
    """The one rising crossing of ENABLE through half the supply."""
    enabled = dco.rising_edges(time, enable, vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"the enable rises {enabled.size} times, expected once")
    return float(enabled[0])


def wake_time(time, difference, gate, enable, vdd):
    """Wake-up from the enable's rising edge: the time to the ring cycle from which every cycle's
    frequency is within FREQUENCY_TOLERANCE of the final one (the mean of the last FINAL_PERIODS),
    and the largest excursion of the starving gate's bias line from its level at the enable."""
    time, (difference, gate, enable) = _checked(time, {"ring difference": difference, "gate": gate,
                                                       "enable": enable})
    t_enable = enable_time(time, enable, vdd)
    if t_enable - STILL_S < time[0]:
        raise MeasureError("the enable rises before the bias has had its standby time")
    gate_at_enable = float(np.interp(t_enable, time, gate))
    before = float(np.interp(t_enable - STILL_S, time, gate))
    if abs(gate_at_enable - before) > STILL_V:
        raise MeasureError(f"the gate line moves {abs(gate_at_enable - before) * 1e3:.2f} mV in the last "
                           f"{STILL_S * 1e9:g} ns of standby")

    edges = dco.rising_edges(time, difference, 0.0)
    edges = edges[edges > t_enable]
    if edges.size < FINAL_PERIODS + STEADY_PERIODS + 1:
        raise MeasureError(f"only {edges.size} ring cycles after the enable")
    periods = np.diff(edges)
    final_period = periods[-FINAL_PERIODS:].mean()
    if time[-1] - edges[-1] > 2 * final_period:
        raise MeasureError(f"the ring stops at {edges[-1]:g} s, before the end of the run")
    good = np.abs(final_period / periods - 1) <= FREQUENCY_TOLERANCE
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if periods.size - first < STEADY_PERIODS:
        raise MeasureError(f"the ring is steady for only {periods.size - first} cycles at the end of the run")

    after = time >= t_enable
    excursion = np.abs(np.concatenate([[gate_at_enable], gate[after]]) - gate_at_enable)
    return {
        "wake_s": float(edges[first] - t_enable),
        "enable_s": t_enable,
        "final_hz": float(1.0 / final_period),
        "gate_v": gate_at_enable,
        "gate_kick_v": float(excursion.max()),
        "steady_cycles": int(periods.size - first),
    }


def standby_power(time, supply_current, t_enable, vdd):
    """Mean supply power over the last STILL_S before the enable."""
    time, (supply_current,) = _checked(time, {"supply current": supply_current})
    start = t_enable - STILL_S
    if start < time[0] or t_enable > time[-1]:
        raise MeasureError("the run does not hold the standby stretch before the enable")
    points = np.concatenate([[start], time[(time > start) & (time < t_enable)], [t_enable]])
    current = np.interp(points, time, np.abs(supply_current))
    return float(vdd * np.trapezoid(current, points) / STILL_S)


def read_wake(folder, vdd):
    data = read_wrdata(Path(folder) / WAKE_DATA)
    if data.ndim != 2 or data.shape[1] != 7:
        raise SimulationError(f"{WAKE_DATA} has {data.shape[1]} columns, expected 7")
    time, r0p, r0n, vbp, dco_en, bias_en, supply = data.T
    result = wake_time(time, r0p - r0n, vbp, dco_en, vdd)
    started = dco.rising_edges(time, bias_en, vdd / 2)
    if started.size != 1 or started[0] > result["enable_s"] - STILL_S:
        raise MeasureError("bias_en does not rise once, in standby before dco_en")
    result["standby_w"] = standby_power(time, supply, result["enable_s"], vdd)
    return result


def wake_body(band, fine, standby=STANDBY_S, run=WAKE_RUN_S, step=MAX_STEP):
    dco.code_bits(band, fine)
    stop = standby + run
    lines = [
        f".param band={band} fine={fine} t_bias={BIAS_START_S:.12g} t_enable={standby:.12g} stop={stop:.12g} "
        f"maxstep={step}",
        OPTIONS,
        ".tran {maxstep} {stop} uic",
        f".include {WAKE_DECK}",
    ]
    return "\n".join(lines)


def measure(corner, folder, band=None, fine=FINE):
    """Wake time of the DCO at the band nearest 4 GHz, from standby settled by a transient."""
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
    print(f"wake_gate_kick_mv = {result['gate_kick_v'] * 1e3:.2f}")
    print(f"standby_uw = {result['standby_w'] * 1e6:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
