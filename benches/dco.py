"""DCO bench: tuning table over bands and fine codes, DAC steps under mismatch."""

import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches.common import (
    SPICE_DIR,
    XSCHEM_BUILD,
    Corner,
    SimulationError,
    read_measures,
    read_wrdata,
    run_ngspice,
    write_deck,
)

LEVELS = ["phases.sp", "dco.sp"]
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
LANE_CELL = "lane_input"
BANDS = 32
FINE_CODES = (0, 256, 511)
MID_INDEX = 1
TARGETS_HZ = (3.5e9, 3.75e9, 4.0e9, 4.25e9)
SKIP_S = 1e-9
RUN_S = 2.5e-9
MAX_STEP = "1p"
STARVING_DEVICE = "n.xdco.xbias.n18"

# every path from vdd into the replica bias: amplifier load, diode, replica, starving device,
# start-up gate and the tail reference resistor; the DAC legs draw through the replica
BIAS_SUPPLY = ["@n.xdco.xbias.n9[ids]", "@n.xdco.xbias.n10[ids]", "@n.xdco.xbias.n15[ids]",
               "@n.xdco.xbias.n17[ids]", "@n.xdco.xbias.n18[ids]", "@n.xdco.xbias.n20[ids]",
               "@r.xdco.xbias.r1[i]"]
RECORD = ["v(ph0)"] + BIAS_SUPPLY


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure."""


# measurement

def _vector(values, name, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: not finite")
    return array


def rising_edges(time, voltage, level):
    """Times where VOLTAGE rises through LEVEL, linearly interpolated."""
    time = _vector(time, "time", 2)
    voltage = _vector(voltage, "voltage", 2)
    if time.size != voltage.size:
        raise MeasureError("time and voltage differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_edges(edges, tolerance=0.02):
    """EDGES from the first one whose period is within TOLERANCE of the median period."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    if periods.size == 0:
        raise MeasureError("fewer than two edges")
    median = np.median(periods)
    first = 0
    while first < periods.size and abs(periods[first] - median) > tolerance * median:
        first += 1
    return edges[first:]


def frequency(edges, skip=None, minimum_edges=3):
    """Mean frequency of the rising edges after SKIP (default SKIP_S), from the first settled edge to the last.

    At slow corners PH0 can still be in its enable sequence at SKIP (a late first pulse), so leading
    edges whose period is off the median by more than 2 % are dropped.
    """
    skip = SKIP_S if skip is None else skip
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges are not a finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    edges = edges[edges > skip]
    if edges.size < minimum_edges:
        raise MeasureError(f"only {edges.size} edges after {skip:g} s")
    edges = settled_edges(edges)
    if edges.size < minimum_edges:
        raise MeasureError(f"only {edges.size} settled edges after {skip:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _table(freq_hz):
    table = np.asarray(freq_hz, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(FINE_CODES):
        raise MeasureError(f"tuning table must be bands x {len(FINE_CODES)}, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("tuning table holds a missing or non-positive frequency")
    return table


def band_overlap_pct(freq_hz):
    """Least overlap of adjacent bands, in % of the lower band's top frequency (negative is a gap)."""
    table = _table(freq_hz)
    worst = np.inf
    for band in range(table.shape[0] - 1):
        first, second = table[band], table[band + 1]
        if first[MID_INDEX] >= second[MID_INDEX]:
            upper, lower = first, second
        else:
            upper, lower = second, first
        top = lower.max()
        overlap = 100.0 * (top - upper.min()) / top
        worst = min(worst, overlap)
    return worst


def kdco_hz_per_lsb(freq_hz):
    """Slope at mid-scale of each band, from the parabola through the three fine codes."""
    table = _table(freq_hz)
    codes = np.asarray(FINE_CODES, dtype=float)
    mid = codes[MID_INDEX]
    slopes = []
    for row in table:
        coefficients = np.polyfit(codes, row, 2)
        slopes.append(np.polyval(np.polyder(coefficients), mid))
    return slopes


def fine_margin_pct(freq_hz, targets=TARGETS_HZ):
    """Least fine range left, in % of the target, with the band nearest each target at mid-scale."""
    table = _table(freq_hz)
    if len(targets) == 0:
        raise MeasureError("no target frequencies")
    worst = np.inf
    for target in targets:
        band = int(np.argmin(np.abs(table[:, MID_INDEX] - target)))
        low, high = table[band].min(), table[band].max()
        margin = 100.0 * min(high - target, target - low) / target
        worst = min(worst, margin)
    return worst


def mean_after(time, values, start):
    """Time average of VALUES from START to the end of the record."""
    time = _vector(time, "time", 2)
    values = _vector(values, "values", 2)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples after {start:g} s")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(values[keep], time[keep]) / span)


ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M)


def accepted_steps(log_text):
    """Accepted time steps from ngspice's rusage report."""
    match = ACCEPTED.search(log_text)
    if not match:
        raise MeasureError("rusage gives no accepted timepoints")
    return int(match.group(1))


def band_for(freq_hz, target):
    """The band whose mid-scale frequency is nearest TARGET."""
    table = _table(freq_hz)
    return int(np.argmin(np.abs(table[:, MID_INDEX] - target)))


def carry_codes():
    """The fine codes on each side of every thermometer carry."""
    return [(32 * k - 1, 32 * k) for k in range(1, 16)]


def carry_steps_lsb(currents):
    """Current step at each thermometer carry, in LSB of the mean slope from code 0 to 511.

    CURRENTS maps fine code to DAC current and must hold 0, 511 and both sides of every carry.
    """
    needed = {0, 511} | {code for pair in carry_codes() for code in pair}
    missing = needed - set(currents)
    if missing:
        raise MeasureError(f"currents missing for codes {sorted(missing)}")
    values = {code: float(currents[code]) for code in needed}
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasureError("a current is not finite")
    lsb = (values[511] - values[0]) / 511.0
    if lsb == 0:
        raise MeasureError("DAC gives no current change over its range")
    return [(values[high] - values[low]) / lsb for low, high in carry_codes()], lsb


def dac_summary(seed_currents):
    """Worst and largest carry step over every seed, and the spread of the DAC gain."""
    if len(seed_currents) == 0:
        raise MeasureError("no seeds")
    steps = []
    gains = []
    for currents in seed_currents:
        seed_steps, lsb = carry_steps_lsb(currents)
        steps.append(seed_steps)
        gains.append(lsb)
    steps = np.asarray(steps)
    gains = np.asarray(gains)
    return {
        "worst_carry_step_lsb": float(steps.min()),
        "largest_carry_step_lsb": float(steps.max()),
        "dac_gain_a_per_lsb": float(gains.mean()),
        "dac_gain_spread_pct": float(100.0 * (gains.max() - gains.min()) / gains.mean()),
        "dac_gain_sigma_pct": float(100.0 * gains.std() / gains.mean()),
    }


# decks

def code_bits(band, fine):
    """Logic levels of the DCO's band and fine inputs, by port name."""
    if not 0 <= band < BANDS or not 0 <= fine <= 511:
        raise ValueError(f"band {band} or fine {fine} out of range")
    bits = {f"band{k}": band >> k & 1 for k in range(5)}
    coarse = fine >> 5
    bits.update({f"t{k}": int(coarse >= k) for k in range(1, 16)})
    bits.update({f"b{k}": fine >> k & 1 for k in range(5)})
    return bits


DCO_PINS = (
    ["bias_en", "dco_en", "ph_en"]
    + [f"band{k}" for k in range(5)]
    + [f"t{k}" for k in range(1, 16)]
    + [f"b{k}" for k in range(5)]
)


def dco_instance():
    return ("xdco vdd 0 " + " ".join(DCO_PINS) + " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk dco")


def code_sources(band, fine):
    lines = []
    for pin, level in code_bits(band, fine).items():
        lines.append(f"v{pin} {pin} 0 {'{vdd}' if level else 0}")
        lines.append(f"cw_{pin} {pin} 0 {{1f*wire*cscale}}")
    return lines


def lane_loads():
    lines = []
    for phase in range(8):
        for lane in range(4):
            lines.append(f"xlane{phase}{lane} ph{phase} lane{phase}{lane} vdd 0 {LANE_CELL}")
        lines.append(f"cw_ph{phase} ph{phase} 0 {{2f*wire*cscale}}")
    return lines


def tuning_body(band, fine, stop, data_file):
    # the supply ramps from zero and the ring gets a differential kick, so every run
    # starts the same way without an operating point of the stalled ring
    lines = ["vsupply vdd 0 pwl(0 0 20p {vdd})"]
    for pin in ("bias_en", "dco_en", "ph_en"):
        lines.append(f"v{pin} {pin}_src 0 pwl(0 0 20p {{vdd}})")
        lines.append(f"xdrive_{pin} 0 vdd {pin}_src {pin} {KIT_BUFFER}")
        lines.append(f"cw_{pin} {pin} 0 {{0.15f*wire*cscale}}")
    lines += code_sources(band, fine)
    lines.append(dco_instance())
    lines += lane_loads()
    lines += [
        ".ic v(xdco.r0p)=0.3 v(xdco.r0n)=0",
        ".option method=trap",
        f".tran 1p {stop:g} 0 {MAX_STEP} uic",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(RECORD),
        "run",
        "rusage all",
        f"wrdata {data_file} " + " ".join(RECORD),
        ".endc",
    ]
    return "\n".join(lines)


def dac_codes():
    return [0, 511] + [code for pair in carry_codes() for code in pair]


def dac_body(corner):
    """Operating points of the DAC current into the ring supply at each side of every carry."""
    codes = dac_codes()
    lines = ["vsupply vdd 0 {vdd}"]
    for pin in ("bias_en", "dco_en", "ph_en"):
        lines.append(f"v{pin} {pin}_src 0 {{vdd}}")
        lines.append(f"xdrive_{pin} 0 vdd {pin}_src {pin} {KIT_BUFFER}")
        lines.append(f"cw_{pin} {pin} 0 {{0.15f*wire*cscale}}")
    lines += code_sources(0, codes[0])
    lines.append(dco_instance())
    lines += lane_loads()
    lines.append(".control")
    for code in codes:
        for pin, level in code_bits(0, code).items():
            if not pin.startswith("band"):
                lines.append(f"alter v{pin} = {corner.vdd * level:g}")
        lines.append("op")
        lines.append(f"let dac_{code} = @{STARVING_DEVICE}[ids]")
        lines.append(f"print dac_{code}")
        lines.append(f"let vtop_{code} = v(xdco.vtop)")
        lines.append(f"print vtop_{code}")
        lines.append(f"let start_{code} = v(xdco.xbias.st)")
        lines.append(f"print start_{code}")
    lines.append(".endc")
    return "\n".join(lines)


# cells

def _called_cells(text):
    names = []
    defined = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = line.split("$")[0]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        tokens = [t for t in line.split() if "=" not in t]
        if tokens and tokens[0].lower().startswith("x") and len(tokens) > 1:
            name = tokens[-1]
            if name.lower() not in defined and name not in names:
                names.append(name)
    return names


def dco_cells(levels=LEVELS):
    """Leaf and kit cells that the DCO bench includes: those the levels call, the lane input and the kit buffer."""
    cells = []
    pending = []
    for level in levels:
        path = SPICE_DIR / level
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        pending += _called_cells(path.read_text())
    pending += [LANE_CELL, KIT_BUFFER]
    level_names = set()
    for level in levels:
        level_names |= {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", (SPICE_DIR / level).read_text(),
                                                      re.I | re.M)}
    while pending:
        cell = pending.pop(0)
        if cell in cells or cell.lower() in level_names:
            continue
        cells.append(cell)
        if cell.endswith("_ASAP7_75t_R"):
            continue
        netlist = XSCHEM_BUILD / f"{cell}.spice"
        if netlist.is_file():
            pending += _called_cells(netlist.read_text())
    return cells


# runs

def point_name(band, fine):
    return f"dco_b{band:02d}_f{fine:03d}"


def _run_point(task):
    folder, corner, band, fine, stop, levels = task
    name = point_name(band, fine)
    deck = write_deck(folder, name, f"dco band {band} fine {fine}", corner, tuning_body(band, fine, stop, f"{name}.dat"),
                      cells=dco_cells(levels), levels=levels)
    started = time.monotonic()
    log = run_ngspice(deck)
    return read_point(folder, corner, band, fine, log, time.monotonic() - started)


def read_point(folder, corner, band, fine, log, seconds):
    """Frequency and currents of one tuning run from its waveform file and log."""
    data_file = f"{point_name(band, fine)}.dat"
    data = read_wrdata(Path(folder) / data_file)
    if data.shape[1] != 1 + len(RECORD):
        raise SimulationError(f"{data_file} has {data.shape[1]} columns, expected {1 + len(RECORD)}")
    t = data[:, 0]
    freq = frequency(rising_edges(t, data[:, 1], 0.5 * corner.vdd))
    currents = [mean_after(t, np.abs(data[:, 2 + k]), SKIP_S) for k in range(len(BIAS_SUPPLY))]
    ring_current = currents[BIAS_SUPPLY.index(f"@{STARVING_DEVICE}[ids]")]
    return {"band": band, "fine": fine, "freq_hz": freq, "ring_current_a": ring_current,
            "core_current_a": float(sum(currents)), "seconds": seconds, "steps": accepted_steps(log)}


def tuning_points(corner, folder, points, workers=2, levels=LEVELS):
    """Run each (band, fine) point; a failed point raises."""
    stop = SKIP_S + RUN_S
    tasks = [(str(folder), corner, band, fine, stop, levels) for band, fine in points]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run_point, tasks))


def _run_seed(task):
    folder, corner, seed, levels = task
    name = f"dac_seed{seed:02d}"
    deck = write_deck(folder, name, f"dco dac seed {seed}", corner, dac_body(corner), cells=dco_cells(levels),
                      levels=levels, seed=seed, mismatch=1.0)
    log = run_ngspice(deck)
    codes = dac_codes()
    names = [f"{kind}_{code}" for code in codes for kind in ("dac", "vtop", "start")]
    values = read_measures(log, names)
    currents = {code: abs(values[f"dac_{code}"]) for code in codes}
    vtop = min(values[f"vtop_{code}"] for code in codes)
    start = max(values[f"start_{code}"] for code in codes)
    return currents, vtop, start


def standby_body():
    """Operating point with every enable low and the codes at band 0, FINE 511."""
    lines = ["vsupply vdd 0 {vdd}"]
    for pin in ("bias_en", "dco_en", "ph_en"):
        lines.append(f"v{pin} {pin}_src 0 0")
        lines.append(f"xdrive_{pin} 0 vdd {pin}_src {pin} {KIT_BUFFER}")
        lines.append(f"cw_{pin} {pin} 0 {{0.15f*wire*cscale}}")
    lines += code_sources(0, 511)
    lines.append(dco_instance())
    lines += lane_loads()
    lines.append(".control")
    lines.append("op")
    for k, vector in enumerate(BIAS_SUPPLY):
        lines.append(f"let core_{k} = abs({vector})")
        lines.append(f"print core_{k}")
    lines.append("let supply = abs(i(vsupply))")
    lines.append("print supply")
    lines.append(".endc")
    return "\n".join(lines)


def standby_current(corner=None, folder="dco_standby", levels=LEVELS):
    """Supply current of the replica bias and ring, and of the whole bench, with the enables low."""
    corner = corner or Corner.from_env()
    deck = write_deck(folder, "dco_standby", "dco standby", corner, standby_body(), cells=dco_cells(levels),
                      levels=levels)
    log = run_ngspice(deck)
    names = [f"core_{k}" for k in range(len(BIAS_SUPPLY))] + ["supply"]
    values = read_measures(log, names)
    return {"core_current_a": sum(values[f"core_{k}"] for k in range(len(BIAS_SUPPLY))),
            "bench_supply_current_a": values["supply"]}


def dac_mismatch(corner=None, folder="dco_dac", seeds=40, workers=2, levels=LEVELS):
    """Carry steps of the DAC current into the ring supply over seeds 1..SEEDS, with mismatch on."""
    corner = corner or Corner.from_env()
    tasks = [(str(folder), corner, seed, levels) for seed in range(1, seeds + 1)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(_run_seed, tasks))
    summary = dac_summary([currents for currents, _, _ in runs])
    summary["seeds"] = seeds
    summary["lowest_vtop_v"] = float(min(vtop for _, vtop, _ in runs))
    summary["highest_start_gate_v"] = float(max(start for _, _, start in runs))
    return summary


def tuning_summary(results, corner):
    bands = sorted({r["band"] for r in results})
    index = {(r["band"], r["fine"]): r for r in results}
    table = [[index[(band, fine)]["freq_hz"] for fine in FINE_CODES] for band in bands]
    freq = np.asarray(table)
    kdco = kdco_hz_per_lsb(freq)
    band_4g = band_for(freq, 4.0e9)
    mid = index[(bands[band_4g], FINE_CODES[MID_INDEX])]
    return {
        "freq_hz": table,
        "dco_low_ghz": float(freq.min() / 1e9),
        "dco_high_ghz": float(freq.max() / 1e9),
        "band_overlap_pct": float(band_overlap_pct(freq)),
        "kdco_hz_per_lsb": [float(k) for k in kdco],
        "band_4ghz": bands[band_4g],
        "kdco_4ghz_hz_per_lsb": float(kdco[band_4g]),
        "fine_margin_pct": float(fine_margin_pct(freq)),
        "ring_power_mw": float(1e3 * corner.vdd * mid["ring_current_a"]),
        "core_power_mw": float(1e3 * corner.vdd * mid["core_current_a"]),
        "run_seconds": float(max(r["seconds"] for r in results)),
        "points": results,
    }


def reread_dco(corner, folder):
    """The figures of a finished tuning run, from the waveform files and logs left in FOLDER."""
    results = []
    for band in range(BANDS):
        for fine in FINE_CODES:
            log = (Path(folder) / f"{point_name(band, fine)}.log").read_text(errors="replace")
            seconds = float(re.search(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", log, re.M).group(1))
            results.append(read_point(folder, corner, band, fine, log, seconds))
    return tuning_summary(results, corner)


def measure_dco(corner=None, folder="dco", workers=2, levels=LEVELS):
    """Tuning table of every band at fine 0, 256 and 511, and the figures drawn from it."""
    corner = corner or Corner.from_env()
    points = [(band, fine) for band in range(BANDS) for fine in FINE_CODES]
    results = tuning_points(corner, folder, points, workers, levels)
    return tuning_summary(results, corner)


CORNERS = {
    "tt": Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0),
    "ss_hot": Corner("ss_hot", "ss", 0.665, 105.0, 1.15, 1.15),
    "ff_cold": Corner("ff_cold", "ff", 0.735, -20.0, 0.85, 0.85),
}


if __name__ == "__main__":
    import argparse
    import json

    parser = argparse.ArgumentParser(description="DCO tuning table at one corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--bands", type=int, nargs="*", help="a subset of bands (default every band)")
    parser.add_argument("--dac", action="store_true", help="the DAC mismatch run instead of the tuning table")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--standby", action="store_true", help="the standby operating point")
    args = parser.parse_args()
    chosen = CORNERS[args.corner]
    if args.dac:
        summary = dac_mismatch(chosen, args.folder, args.seeds, args.workers)
    elif args.standby:
        summary = standby_current(chosen, args.folder)
    elif args.bands:
        runs = tuning_points(chosen, args.folder, [(b, f) for b in args.bands for f in FINE_CODES], args.workers)
        summary = {"points": runs}
    else:
        summary = measure_dco(chosen, args.folder, args.workers)
    text = json.dumps(summary, indent=1)
    Path(args.folder, "summary.json").write_text(text)
    print(text)
