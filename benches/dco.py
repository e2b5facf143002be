"""DCO bench: tuning table over bands and fine codes, DAC steps under mismatch."""

import os
import re
import resource
from pathlib import Path

import numpy as np

from benches.common import (
    ROOT,
    SPICE_DIR,
    XSCHEM_BUILD,
    Corner,
    SimulationError,
    cpu_minutes,
    process_pool,
    read_measures,
    read_wrdata,
    run_ngspice,
    write_deck,
    workers,
)

LEVELS = ["phases.sp", "dco.sp"]
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
LANE_CELL = "lane_input"
BANDS = 32
FINE_CODES = (0, 256, 511)
MID_INDEX = 1
MID_PASSES = 3
TARGETS_HZ = (3.5e9, 3.75e9, 4.0e9, 4.25e9)
F_REF_HZ = 250e6
RATIOS = (14, 15, 16, 17)

# tuning deck: codes stepped in slots of one transient
TUNE_DECK = ROOT / "benches" / "dco_tune.sp"
TUNE_DATA = "dco_tune.dat"
SLOTS = 32
# a slot settles for SETTLE_BAND_S after a band step, SETTLE_FINE_S after a FINE step, then
# measures WINDOW_PERIODS periods of the slowest frequency the band can have at any corner, so
# at least three crossings, which span one period whatever the duty cycle
SETTLE_BAND_S = 0.3e-9
SETTLE_FINE_S = 0.8e-9
# where the operating point of the held ring does not converge (ff_cold) the run starts with uic;
# the bias leaves the rail after about 0.8 ns and is within 1 mV after 2.2 ns, where 1.5 ns read
# the first slot 1.3 % fast
SETTLE_COLD_S = 2.5e-9
WINDOW_PERIODS = 1.5
MINIMUM_CROSSINGS = 3
FLOOR_HZ = 2.5e9
BAND_SLOWING = 0.041
# a slot whose frequency was estimated from earlier runs takes its window from 90 % of it
ESTIMATE_MARGIN = 0.9
FINE_RISE = 1.1
# trap with the charge tolerance low enough that truncation error sets the step; the 5 ps cap only
# keeps the long steps between edges from failing. 2e-16 read within 0.1 % at tt but stopped on
# "timestep too small" in runs at ff_cold (see the note on the tuning bench)
TUNE_STEP = "5p"
TUNE_OPTIONS = ".option method=trap chgtol=1e-16"
TUNE_VECTORS = ("v(xdco.r0p)", "v(xdco.r0n)", "@n.xdco.xbias.nstarve[ids]", "v(xdco.vtop)", "v(xdco.xbias.vbp)",
                "v(xdco.vr)", "v(xdco.vdump)")
STARVING_DEVICE = "n.xdco.xbias.nstarve"

# known-answer runs: one point from a supply ramp at a 1 ps step, measured after SKIP_S
SKIP_S = 1e-9
RUN_S = 2.5e-9

STANDBY_DECK = ROOT / "benches" / "dco_standby.sp"
STANDBY_DATA = "dco_standby.dat"
STANDBY_STOP_S = 20e-9
STANDBY_AVERAGE_S = 1e-9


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


def crossings(time, difference):
    """Times where DIFFERENCE crosses zero, rising and falling, with the direction of each (+1, -1)."""
    time = _vector(time, "time", 2)
    difference = _vector(difference, "difference", 2)
    rising = rising_edges(time, difference, 0.0)
    falling = rising_edges(time, -difference, 0.0)
    times = np.concatenate([rising, falling])
    signs = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def window_frequency(times, signs, start, stop, minimum_crossings=5):
    """Frequency from the crossings between START and STOP, and its drift from the first half to the second.

    Rising and falling crossings are fitted together as t = t0 + k T/2 + d (k odd), so a duty
    cycle off 50 % does not bias the period.
    """
    times = np.asarray(times, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if times.ndim != 1 or times.shape != signs.shape or not np.all(np.isfinite(times)):
        raise MeasureError("crossings are not a finite list with one sign each")
    if stop <= start:
        raise MeasureError("empty window")
    keep = (times >= start) & (times <= stop)
    times, signs = times[keep], signs[keep]
    if times.size < minimum_crossings:
        raise MeasureError(f"only {times.size} crossings from {start:g} to {stop:g} s")
    if np.any(np.diff(times) <= 0) or np.any(signs[1:] == signs[:-1]):
        raise MeasureError("crossings do not alternate")

    def fit(t, s):
        index = np.arange(t.size, dtype=float)
        odd = (s != s[0]).astype(float)
        design = np.column_stack([np.ones(t.size), index, odd])
        solution, *_ = np.linalg.lstsq(design, t, rcond=None)
        return 0.5 / solution[1]

    freq = fit(times, signs)
    half = times.size // 2
    if half >= 3 and times.size - half >= 3:
        drift = 100.0 * (fit(times[half:], signs[half:]) - fit(times[:half], signs[:half])) / freq
    else:
        drift = float("nan")
    return float(freq), float(drift)


def _table(freq_hz):
    """Bands x (FINE 0, 256, 511); the mid-scale column may be NaN where it was not run."""
    table = np.asarray(freq_hz, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(FINE_CODES):
        raise MeasureError(f"tuning table must be bands x {len(FINE_CODES)}, got {table.shape}")
    ends = np.delete(table, MID_INDEX, axis=1)
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise MeasureError("tuning table holds a missing or non-positive frequency at a band end")
    mid = table[:, MID_INDEX]
    if np.any(mid[np.isfinite(mid)] <= 0) or np.any(np.isinf(mid)):
        raise MeasureError("tuning table holds a non-positive mid-scale frequency")
    return table


def _centre(table):
    """Mid-scale frequency of each band, the mean of its ends where mid-scale was not run."""
    mid = table[:, MID_INDEX]
    ends = np.delete(table, MID_INDEX, axis=1).mean(axis=1)
    return np.where(np.isfinite(mid), mid, ends)


def band_overlap_pct(freq_hz):
    """Least overlap of adjacent bands, in % of the lower band's top frequency (negative is a gap)."""
    table = _table(freq_hz)
    ends = np.delete(table, MID_INDEX, axis=1)
    centre = ends.mean(axis=1)
    worst = np.inf
    for band in range(table.shape[0] - 1):
        pair = (band, band + 1) if centre[band] >= centre[band + 1] else (band + 1, band)
        upper, lower = ends[pair[0]], ends[pair[1]]
        top = lower.max()
        overlap = 100.0 * (top - upper.min()) / top
        worst = min(worst, overlap)
    return worst


def kdco_hz_per_lsb(freq_hz):
    """Slope at mid-scale of each band: the parabola through three codes, or the chord where mid-scale is NaN."""
    table = _table(freq_hz)
    codes = np.asarray(FINE_CODES, dtype=float)
    mid = codes[MID_INDEX]
    slopes = []
    for row in table:
        if np.isfinite(row[MID_INDEX]):
            coefficients = np.polyfit(codes, row, 2)
            slopes.append(np.polyval(np.polyder(coefficients), mid))
        else:
            slopes.append((row[-1] - row[0]) / (codes[-1] - codes[0]))
    return slopes


def fine_margin_pct(freq_hz, targets=TARGETS_HZ):
    """Least fine range left, in % of the target, with the band nearest each target at mid-scale."""
    table = _table(freq_hz)
    if len(targets) == 0:
        raise MeasureError("no target frequencies")
    centre = _centre(table)
    worst = np.inf
    for target in targets:
        band = int(np.argmin(np.abs(centre - target)))
        low, high = np.nanmin(table[band]), np.nanmax(table[band])
        margin = 100.0 * min(high - target, target - low) / target
        worst = min(worst, margin)
    return worst


def band_for(freq_hz, target):
    """The band whose mid-scale frequency is nearest TARGET in ratio, as the model chooses it."""
    table = _table(freq_hz)
    return int(np.argmin(np.abs(np.log(_centre(table) / target))))


def mean_after(time, values, start, stop=None):
    """Time average of VALUES from START to STOP (default the end of the record)."""
    time = _vector(time, "time", 2)
    values = _vector(values, "values", 2)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    keep = (time >= start) & (time <= (time[-1] if stop is None else stop))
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


def reference_body(band, fine, stop):
    """One point the slow way: supply ramp, uic with a kick on r0 and a 1 ps step cap, for known-answer runs."""
    lines = ["vsupply vdd 0 pwl(0 0 20p {vdd})"]
    for pin in ("bias_en", "dco_en", "ph_en"):
        lines.append(f"v{pin} {pin}_src 0 pwl(0 0 20p {{vdd}})")
        lines.append(f"r{pin} {pin}_src {pin} {{1k*rscale}}")
        lines.append(f"cw_{pin} {pin} 0 {{1f*wire*cscale}}")
    lines += code_sources(band, fine)
    lines.append(dco_instance())
    lines += lane_loads()
    lines += [
        ".ic v(xdco.r0p)=0.3 v(xdco.r0n)=0",
        ".option method=trap",
        f".tran 1p {stop:g} 0 1p uic",
        ".control",
        "set wr_singlescale",
        f"save {' '.join(TUNE_VECTORS)}",
        "run",
        "rusage all",
        f"wrdata {TUNE_DATA} {' '.join(TUNE_VECTORS)}",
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
        lines.append(f"r{pin} {pin}_src {pin} {{1k*rscale}}")
        lines.append(f"cw_{pin} {pin} 0 {{1f*wire*cscale}}")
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
    lines.append(".endc")
    return "\n".join(lines)


def sweep(points):
    """POINTS ordered by FINE code, each code's bands starting next to where the last code ended,
    so a run holds few FINE steps and the rest are band steps."""
    ordered = []
    for fine in sorted({fine for _, fine in points}):
        bands = sorted({band for band, f in points if f == fine})
        if ordered and abs(bands[-1] - ordered[-1][0]) < abs(bands[0] - ordered[-1][0]):
            bands.reverse()
        ordered += [(band, fine) for band in bands]
    return ordered


def chunks(points, slots=SLOTS, workers=1):
    """POINTS cut into runs of at most SLOTS, as even as their count allows and at least WORKERS runs."""
    points = list(points)
    if not points:
        raise ValueError("no tuning points")
    count = max(-(-len(points) // slots), min(workers, len(points)))
    size = -(-len(points) // count)
    return [points[k:k + size] for k in range(0, len(points), size)]


def slot_plan(points, estimates=None, cold=False):
    """Start time and measuring window of every slot, and the run's length.

    A slot settles for SETTLE_BAND_S after a step to the next band and for SETTLE_FINE_S after any
    other change. ESTIMATES maps (band, fine) to an expected frequency; other points get the band's
    floor. A COLD run starts with uic, so its first slot settles for longer.
    """
    estimates = estimates or {}
    starts, windows = [], []
    now = 0.0
    previous = None
    for band, fine in points:
        # a jump of more than one band disturbs the bias as much as a FINE step
        settle = SETTLE_BAND_S if previous in ((band - 1, fine), (band + 1, fine)) else SETTLE_FINE_S
        if previous is None and cold:
            settle = SETTLE_COLD_S
        expected = estimates.get((band, fine))
        slowest = ESTIMATE_MARGIN * expected if expected else FLOOR_HZ / (1 + BAND_SLOWING * band)
        window = WINDOW_PERIODS / slowest
        starts.append(now)
        windows.append((now + settle, now + settle + window))
        now = round(now + settle + window, 15)
        previous = (band, fine)
    return starts, windows, now


def tune_params(points, step=TUNE_STEP, estimates=None, cold=False):
    """The .param lines of one tuning run; unused slots repeat the last point after the stop time."""
    if not 1 <= len(points) <= SLOTS:
        raise ValueError(f"a tuning run holds 1 to {SLOTS} points, got {len(points)}")
    for band, fine in points:
        code_bits(band, fine)
    starts, _, stop = slot_plan(points, estimates, cold)
    starts += [stop + 1e-10 * k for k in range(1, SLOTS - len(points) + 1)]
    padded = list(points) + [points[-1]] * (SLOTS - len(points))
    lines = [f".param stop={stop:.12g} maxstep={step}"]
    lines.append(".param " + " ".join(f"at{k + 1}={start:.12g}" for k, start in enumerate(starts) if k > 0))
    lines.append(".param " + " ".join(f"band{k + 1}={band}" for k, (band, _) in enumerate(padded)))
    lines.append(".param " + " ".join(f"fine{k + 1}={fine}" for k, (_, fine) in enumerate(padded)))
    return lines


def write_tune_deck(folder, name, corner, points, step=TUNE_STEP, levels=LEVELS, seed=None, mismatch=0.0,
                    extra=(), estimates=None, cold=False):
    """A run folder with the tuning deck for POINTS; EXTRA lines go before the deck's include."""
    analysis = ".tran {maxstep} {stop}" + (" uic" if cold else "")
    body = (tune_params(points, step, estimates, cold) + [TUNE_OPTIONS, analysis] + list(extra)
            + [f".include {TUNE_DECK}"])
    return write_deck(Path(folder) / name, name, f"dco tuning {name}", corner, "\n".join(body),
                      cells=dco_cells(levels, (LANE_CELL,)), levels=levels, seed=seed, mismatch=mismatch)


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


def dco_cells(levels=LEVELS, extra=(LANE_CELL, KIT_BUFFER)):
    """Leaf and kit cells that a DCO deck includes: those the levels call and EXTRA (the bench's own loads and drivers)."""
    cells = []
    pending = []
    for level in levels:
        path = SPICE_DIR / level
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        pending += _called_cells(path.read_text())
    pending += list(extra)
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

def cpu_seconds():
    """CPU time of the finished child processes of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TUNE_COLUMNS = ("r0p", "r0n", "starve_current", "vtop", "vbp", "vr", "vdump")


def read_tune(folder, points, windows=None):
    """Frequency, drift, ring current and bias voltages of each slot of one tuning run, from its waveform file."""
    data = read_wrdata(Path(folder) / TUNE_DATA)
    if data.ndim != 2 or data.shape[1] != 1 + len(TUNE_COLUMNS):
        raise SimulationError(f"{TUNE_DATA} has {data.shape[1]} columns, expected {1 + len(TUNE_COLUMNS)}")
    time_s = data[:, 0]
    column = {name: data[:, 1 + k] for k, name in enumerate(TUNE_COLUMNS)}
    windows = slot_plan(points)[1] if windows is None else windows
    if len(windows) != len(points):
        raise MeasureError("one window is needed for every point")
    if time_s[-1] < windows[-1][1] * (1 - 1e-6):
        raise SimulationError(f"{TUNE_DATA} ends at {time_s[-1]:g} s, before its last slot")
    times, signs = crossings(time_s, column["r0p"] - column["r0n"])
    results = []
    for (band, fine), (start, stop) in zip(points, windows):
        freq, drift = window_frequency(times, signs, start, stop, minimum_crossings=MINIMUM_CROSSINGS)
        keep = (time_s >= start) & (time_s <= stop)
        result = {"band": band, "fine": fine, "freq_hz": freq, "drift_pct": drift,
                  "ring_current_a": mean_after(time_s, np.abs(column["starve_current"]), start, stop)}
        for name in ("vtop", "vbp", "vr"):
            result[f"{name}_v"] = mean_after(time_s, column[name], start, stop)
        result["vbp_min_v"] = float(column["vbp"][keep].min())
        result["dump_offset_v"] = mean_after(time_s, column["vdump"] - column["vr"], start, stop)
        results.append(result)
    return results


def operating_point_failed(deck):
    """True when the log of DECK says the transient's operating point did not converge."""
    log = Path(deck).with_suffix(".log")
    return log.is_file() and "operating point could not be simulated" in log.read_text(errors="replace")


def run_tune_deck(folder, name, corner, points, step=TUNE_STEP, levels=LEVELS, extra=(), estimates=None,
                  cold=False, seed=None, mismatch=0.0):
    """Run one tuning deck, again with uic if its operating point fails (at once where COLD says it
    will); the log, CPU seconds, windows and whether the run started with uic."""
    before = cpu_seconds()
    deck = write_tune_deck(folder, name, corner, points, step, levels, seed, mismatch, extra, estimates, cold)
    try:
        log = run_ngspice(deck)
    except SimulationError:
        if cold or not operating_point_failed(deck):
            raise
        cold = True
        deck = write_tune_deck(folder, name, corner, points, step, levels, seed, mismatch, extra, estimates, cold)
        log = run_ngspice(deck)
    return deck, log, cpu_seconds() - before, slot_plan(points, estimates, cold)[1], cold


def _run_tune(task):
    folder, name, corner, points, step, levels, estimates, cold, seed, mismatch = task
    deck, log, seconds, windows, cold = run_tune_deck(folder, name, corner, points, step, levels,
                                                      estimates=estimates, cold=cold, seed=seed, mismatch=mismatch)
    results = read_tune(deck.parent, points, windows)
    steps = accepted_steps(log)
    for result in results:
        result.update({"run": name, "seconds": seconds, "steps": steps})
    return {"run": name, "points": results, "cpu_seconds": seconds, "steps": steps, "cold": cold}


def tune_runs(corner, folder, points, workers=2, prefix="tune", step=TUNE_STEP, levels=LEVELS, estimates=None,
              cold=False, seed=None, mismatch=0.0):
    """Every point of POINTS in as few tuning runs as the slots and workers allow."""
    groups = chunks(sweep(points), SLOTS, workers)
    tasks = [(str(folder), f"{prefix}{index:02d}", corner, group, step, levels, estimates, cold, seed, mismatch)
             for index, group in enumerate(groups)]
    with process_pool(workers) as pool:
        return list(pool.map(_run_tune, tasks))


def tuning_points(corner, folder, points, workers=2, levels=LEVELS):
    """Frequency of each (band, fine) point, in the order given; a failed point raises."""
    runs = tune_runs(corner, folder, points, workers, levels=levels)
    found = {(r["band"], r["fine"]): r for run in runs for r in run["points"]}
    return [found[(band, fine)] for band, fine in points]


def _run_reference(task):
    folder, corner, band, fine, levels = task
    name = f"reference_b{band:02d}_f{fine:03d}"
    stop = SKIP_S + RUN_S
    deck = write_deck(Path(folder) / name, name, f"dco reference band {band} fine {fine}", corner,
                      reference_body(band, fine, stop), cells=dco_cells(levels, (LANE_CELL,)), levels=levels)
    before = cpu_seconds()
    log = run_ngspice(deck)
    seconds = cpu_seconds() - before
    result = read_tune(deck.parent, [(band, fine)], windows=[(SKIP_S, stop)])[0]
    result.update({"run": name, "seconds": seconds, "steps": accepted_steps(log)})
    return result


def reference_points(corner, folder, points, workers=2, levels=LEVELS):
    """Known answers for the tuning runs: each point in its own run from a supply ramp at a 1 ps step."""
    tasks = [(str(folder), corner, band, fine, levels) for band, fine in points]
    with process_pool(workers) as pool:
        return list(pool.map(_run_reference, tasks))


def ratio_bands(freq_hz, ratios=RATIOS, f_ref=F_REF_HZ):
    """The band nearest each output frequency N times the reference, in ratio order."""
    return [band_for(freq_hz, ratio * f_ref) for ratio in ratios]


def band_estimates(first, last, bands=BANDS):
    """Expected frequency of every band, from the first and last band at one code, as f0 / (1 + s band)."""
    if not (first > 0 and last > 0 and first > last):
        raise MeasureError("the first band must be the faster one")
    slowing = (first / last - 1) / (bands - 1)
    return [first / (1 + slowing * band) for band in range(bands)]


def measure_bands(corner, folder, workers=2, levels=LEVELS):
    """Both ends of every band, then mid-scale of the bands the four ratios use, and the figures from them.

    A first run takes the fastest and slowest band at FINE 0 with windows long enough for any corner;
    its frequencies set the windows of the others, each slot then measuring about two periods.
    """
    folder = Path(folder)
    low, high = FINE_CODES[0], FINE_CODES[-1]
    probe = [(0, low), (BANDS - 1, low)]
    runs = tune_runs(corner, folder, probe, 1, prefix="probe", levels=levels)
    # where the probe's operating point failed, every later run starts with uic at once
    cold = runs[0]["cold"]
    found = {(p["band"], p["fine"]): p["freq_hz"] for run in runs for p in run["points"]}
    guess = band_estimates(found[(0, low)], found[(BANDS - 1, low)])
    estimates = {(band, fine): guess[band] for band in range(BANDS) for fine in FINE_CODES}
    # FINE 511 runs 14 to 20 % above FINE 0 at every corner; taken as 10 % above, its window still
    # spans WINDOW_PERIODS, because ESTIMATE_MARGIN times the rise stays under one
    estimates.update({(band, high): FINE_RISE * guess[band] for band in range(BANDS)})

    # the probe's band 31 follows a jump of the whole band range, so every end is measured again
    ends = [(band, fine) for band in range(BANDS) for fine in (low, high)]
    end_runs = tune_runs(corner, folder, ends, workers, prefix="ends", levels=levels, estimates=estimates,
                         cold=cold)
    runs += end_runs
    table = np.full((BANDS, len(FINE_CODES)), np.nan)
    for run in end_runs:
        for point in run["points"]:
            table[point["band"], FINE_CODES.index(point["fine"])] = point["freq_hz"]

    # a measured middle lies above the straight line between the ends, so the band nearest a ratio can
    # move once it is in, and that band is then measured too
    mid_runs = []
    for attempt in range(MID_PASSES):
        bands = sorted(band for band in set(ratio_bands(table)) if not np.isfinite(table[band, MID_INDEX]))
        if not bands:
            break
        mid = {(band, FINE_CODES[MID_INDEX]): float(np.mean([table[band, 0], table[band, -1]])) for band in bands}
        passed = tune_runs(corner, folder, list(mid), 1, prefix=f"mid{attempt}", levels=levels, estimates=mid,
                           cold=cold)
        for run in passed:
            for point in run["points"]:
                table[point["band"], MID_INDEX] = point["freq_hz"]
        mid_runs += passed
    else:
        missing = [band for band in ratio_bands(table) if not np.isfinite(table[band, MID_INDEX])]
        if missing:
            raise MeasureError(f"bands {missing} became nearest to a ratio after {MID_PASSES} passes of middles")
    runs += mid_runs

    points = [point for run in end_runs + mid_runs for point in run["points"]]
    summary = table_summary(table, points, corner)
    summary["cpu_seconds"] = float(sum(run["cpu_seconds"] for run in runs))
    summary["steps"] = int(sum(run["steps"] for run in runs))
    summary["runs"] = len(runs)
    return summary


# the bands nearest 3.5 and 4.25 GHz at FINE 256 in each corner's band table
RANGE_BANDS = {"tt": (15, 7), "ss_hot": (7, 2), "ff_cold": (28, 17)}
RANGE_SEEDS = (1, 2, 3, 4, 5)
RANGE_LOW_HZ = 3.5e9
RANGE_HIGH_HZ = 4.25e9


def range_points(corner_name):
    """The range's ends (slowest band at FINE 0, fastest at FINE 511) and both ends of the bands
    next to the range's limits."""
    if corner_name not in RANGE_BANDS:
        raise ValueError(f"no range bands known for corner {corner_name}")
    points = [(BANDS - 1, 0), (0, 511)]
    for band in RANGE_BANDS[corner_name]:
        points += [(band, 0), (band, 511)]
    return points


def seeded_summary(seed_points, low=RANGE_LOW_HZ, high=RANGE_HIGH_HZ):
    """Lowest top and highest bottom of the DCO's range over seeds, with the shift each would need.

    SEED_POINTS maps a seed to {(band, fine): frequency} holding the slowest band at FINE 0 and the
    fastest at FINE 511."""
    if not seed_points:
        raise MeasureError("no seeds")
    top, bottom = (0, 511), (BANDS - 1, 0)
    tops, bottoms = {}, {}
    for seed, points in seed_points.items():
        for key, store in ((top, tops), (bottom, bottoms)):
            if key not in points:
                raise MeasureError(f"seed {seed}: band {key[0]} at FINE {key[1]} is missing")
            value = float(points[key])
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"seed {seed}: band {key[0]} at FINE {key[1]} is not a positive frequency")
            store[seed] = value
    low_seed = min(tops, key=tops.get)
    high_seed = max(bottoms, key=bottoms.get)
    return {
        "lowest_top_ghz": tops[low_seed] / 1e9,
        "lowest_top_seed": low_seed,
        "highest_bottom_ghz": bottoms[high_seed] / 1e9,
        "highest_bottom_seed": high_seed,
        "top_short_pct": max(0.0, 100.0 * (high / tops[low_seed] - 1)),
        "bottom_short_pct": max(0.0, 100.0 * (1 - low / bottoms[high_seed])),
        "covered": bool(tops[low_seed] >= high and bottoms[high_seed] <= low),
    }


def seeded_range(corner, folder, seeds=RANGE_SEEDS, workers=2, levels=LEVELS):
    """The range's ends and the bands next to its limits with mismatch on, one tuning run a seed."""
    points = sweep(range_points(corner.name))
    tasks = [(str(Path(folder) / f"seed{seed:02d}"), "range", corner, points, TUNE_STEP, levels, None, False, seed,
              1.0) for seed in seeds]
    with process_pool(workers) as pool:
        runs = list(pool.map(_run_tune, tasks))
    found = {seed: {(p["band"], p["fine"]): p["freq_hz"] for p in run["points"]} for seed, run in zip(seeds, runs)}
    summary = seeded_summary(found)
    summary["seeds"] = {str(seed): [[band, fine, value] for (band, fine), value in sorted(values.items())]
                        for seed, values in found.items()}
    summary["cpu_seconds"] = float(sum(run["cpu_seconds"] for run in runs))
    return summary


# the replica and starving device, the amplifier's pair and mirrors, the level shifter and the
# holder's pair
BIAS_DEVICES = (
    "xbias.nreplica", "xbias.nstarve", "xbias.nampa", "xbias.nampb", "xbias.nloada", "xbias.nloadb",
    "xbias.ntail", "xbias.nshift", "xbias.ndiode", "xhold.nholda", "xhold.nholdb",
)
BIAS_OFFSET_V = 0.01


def offset_lines(device, offset=BIAS_OFFSET_V):
    """A control block that gives one device of the DCO a threshold offset before the tuning run starts."""
    if not re.fullmatch(r"x\w+\.n\w+", device):
        raise ValueError(f"not a device path: {device}")
    vector = f"@n.xdco.{device}[delvtrand]"
    return [".control", f"alter {vector} = {offset:g}", f"print {vector}", ".endc"]


def applied_offset(log_text, device):
    """The threshold offset that ngspice printed for DEVICE after the alter."""
    pattern = re.compile(rf"^\s*@n\.xdco\.{re.escape(device)}\[delvtrand\]\s*=\s*([-+0-9.eE]+)", re.I | re.M)
    match = pattern.search(log_text)
    if not match:
        raise MeasureError(f"no offset printed for {device}")
    return float(match.group(1))


def _run_offset(task):
    folder, name, corner, point, device, levels = task
    extra = offset_lines(device) if device else []
    deck, log, seconds, windows, _ = run_tune_deck(folder, name, corner, [point], levels=levels, extra=extra)
    if device and abs(applied_offset(log, device) - BIAS_OFFSET_V) > 1e-6:
        raise SimulationError(f"{name}: the offset on {device} was not applied")
    result = read_tune(deck.parent, [point], windows)[0]
    result.update({"device": device, "seconds": seconds, "steps": accepted_steps(log)})
    return result


def shift_summary(nominal_hz, shifted):
    """Frequency shift in % for each device, the worst one, and the 3 sigma of their root sum of squares."""
    if not np.isfinite(nominal_hz) or nominal_hz <= 0:
        raise MeasureError("nominal frequency is not positive")
    if not shifted:
        raise MeasureError("no device runs")
    shifts = {}
    for device, freq in shifted.items():
        if not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"{device}: frequency is not positive")
        shifts[device] = 100.0 * (freq - nominal_hz) / nominal_hz
    worst = max(shifts, key=lambda device: abs(shifts[device]))
    total = float(np.sqrt(sum(value ** 2 for value in shifts.values())))
    return {"shift_pct": shifts, "worst_device": worst, "dco_bias_shift_pct_per_10mv": abs(shifts[worst]),
            "three_sigma_pct": 3.0 * total}


def bias_shift(corner, folder, workers=2, point=(9, 256), devices=BIAS_DEVICES, levels=LEVELS):
    """Frequency shift for 10 mV of threshold offset on each bias device alone, at one tuning point."""
    tasks = [(str(folder), "nominal", corner, point, "", levels)]
    tasks += [(str(folder), device.replace(".", "_"), corner, point, device, levels) for device in devices]
    with process_pool(workers) as pool:
        runs = list(pool.map(_run_offset, tasks))
    summary = shift_summary(runs[0]["freq_hz"], {run["device"]: run["freq_hz"] for run in runs[1:]})
    summary.update({"point": list(point), "nominal_hz": runs[0]["freq_hz"],
                    "cpu_seconds": float(sum(run["seconds"] for run in runs)), "runs": runs})
    return summary


def _run_seed(task):
    folder, corner, seed, levels = task
    name = f"dac_seed{seed:02d}"
    deck = write_deck(folder, name, f"dco dac seed {seed}", corner, dac_body(corner), cells=dco_cells(levels),
                      levels=levels, seed=seed, mismatch=1.0)
    log = run_ngspice(deck)
    codes = dac_codes()
    names = [f"{kind}_{code}" for code in codes for kind in ("dac", "vtop")]
    values = read_measures(log, names)
    currents = {code: abs(values[f"dac_{code}"]) for code in codes}
    vtop = min(values[f"vtop_{code}"] for code in codes)
    return currents, vtop


def standby_summary(time_s, supply_current, stop, average=STANDBY_AVERAGE_S):
    """Mean supply current over the last AVERAGE of the run and over the AVERAGE before it."""
    time_s = _vector(time_s, "time", 2)
    supply_current = _vector(supply_current, "supply current", 2)
    if time_s.size != supply_current.size:
        raise MeasureError("time and current differ in length")
    if time_s[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time_s[-1]:g} s, before {stop:g} s")
    current = np.abs(supply_current)
    last = mean_after(time_s, current, stop - average, stop)
    before = mean_after(time_s, current, stop - 2 * average, stop - average)
    return {"standby_current_a": last, "standby_current_before_a": before}


def standby_current(corner=None, folder="dco_standby", levels=LEVELS, stop=STANDBY_STOP_S):
    """Supply current of the DCO, its phase path and the lane inputs with every enable low, after a supply ramp."""
    corner = corner or Corner.from_env()
    body = f".param stop={stop:g}\n.include {STANDBY_DECK}"
    deck = write_deck(folder, "dco_standby", "dco standby", corner, body, cells=dco_cells(levels, (LANE_CELL,)),
                      levels=levels)
    before = cpu_seconds()
    log = run_ngspice(deck)
    data = read_wrdata(Path(folder) / STANDBY_DATA)
    if data.ndim != 2 or data.shape[1] != 6:
        raise SimulationError(f"{STANDBY_DATA} has {data.shape[1]} columns, expected 6")
    summary = standby_summary(data[:, 0], data[:, 1], stop)
    for k, name in enumerate(("vtop", "vr", "vdump", "vbp"), start=2):
        summary[f"{name}_v"] = float(data[-1, k])
    summary.update({"cpu_seconds": cpu_seconds() - before, "steps": accepted_steps(log)})
    return summary


def dac_mismatch(corner=None, folder="dco_dac", seeds=40, workers=2, levels=LEVELS):
    """Carry steps of the DAC current into the ring supply over seeds 1..SEEDS, with mismatch on."""
    corner = corner or Corner.from_env()
    tasks = [(str(folder), corner, seed, levels) for seed in range(1, seeds + 1)]
    with process_pool(workers) as pool:
        runs = list(pool.map(_run_seed, tasks))
    summary = dac_summary([currents for currents, _ in runs])
    summary["seeds"] = seeds
    summary["lowest_vtop_v"] = float(min(vtop for _, vtop in runs))
    return summary


def tuning_summary(results, corner):
    """The figures of a set of tuning points that holds both ends of every band."""
    bands = sorted({r["band"] for r in results})
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise MeasureError("tuning points must cover bands 0 upwards")
    table = np.full((len(bands), len(FINE_CODES)), np.nan)
    for result in results:
        if result["fine"] in FINE_CODES:
            table[result["band"], FINE_CODES.index(result["fine"])] = result["freq_hz"]
    return table_summary(table, results, corner)


def table_summary(table, points, corner):
    table = _table(table)
    kdco = kdco_hz_per_lsb(table)
    band_4g = band_for(table, 4.0e9)
    near = [p for p in points if p["band"] == band_4g]
    drifts = [abs(p["drift_pct"]) for p in points if np.isfinite(p.get("drift_pct", np.nan))]
    runs = {}
    for point in points:
        runs.setdefault(point["run"], (point["seconds"], point["steps"]))
    return {
        "freq_hz": [[float(value) for value in row] for row in table],
        "dco_low_ghz": float(np.nanmin(table) / 1e9),
        "dco_high_ghz": float(np.nanmax(table) / 1e9),
        "band_overlap_pct": float(band_overlap_pct(table)),
        "fine_margin_pct": float(fine_margin_pct(table)),
        "kdco_hz_per_lsb": [float(value) for value in kdco],
        "ratio_bands": ratio_bands(table),
        "band_4ghz": band_4g,
        "kdco_4ghz_hz_per_lsb": float(kdco[band_4g]),
        "ring_power_mw": float(1e3 * corner.vdd * max(p["ring_current_a"] for p in near)),
        "worst_drift_pct": float(max(drifts)) if drifts else float("nan"),
        "cpu_seconds": float(sum(seconds for seconds, _ in runs.values())),
        "steps": int(sum(steps for _, steps in runs.values())),
        "runs": len(runs),
        "points": points,
    }


CORNERS = {
    "tt": Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0),
    "ss_hot": Corner("ss_hot", "ss", 0.665, 105.0, 1.15, 1.15),
    "ff_cold": Corner("ff_cold", "ff", 0.735, -20.0, 0.85, 0.85),
}


def parse_points(texts):
    """Points written as BAND,FINE."""
    points = []
    for text in texts:
        match = re.fullmatch(r"(\d+),(\d+)", text.strip())
        if not match:
            raise ValueError(f"not a BAND,FINE point: {text!r}")
        point = (int(match.group(1)), int(match.group(2)))
        code_bits(*point)
        points.append(point)
    return points


if __name__ == "__main__":
    import argparse
    import json

    parser = argparse.ArgumentParser(description="DCO tuning table and bias runs at one corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default ISHLOCK_WORKERS, else 2)")
    parser.add_argument("--points", nargs="*", help="BAND,FINE points in tuning runs instead of the table")
    parser.add_argument("--reference", nargs="*", help="BAND,FINE points, each from a supply ramp at a 1 ps step")
    parser.add_argument("--bias", action="store_true",
                        help="frequency shift for 10 mV on each bias device, at the first of --points")
    parser.add_argument("--standby", action="store_true", help="supply current with the enables low")
    parser.add_argument("--dac", action="store_true", help="the DAC carries under mismatch")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--seeded", action="store_true",
                        help="the range's ends with mismatch on, over fixed seeds")
    args = parser.parse_args()
    chosen = CORNERS[args.corner]
    if args.workers is None:
        args.workers = workers()
    if args.seeded:
        summary = seeded_range(chosen, args.folder, workers=args.workers)
        Path(args.folder, "summary.json").write_text(json.dumps(summary, indent=1))
        for name in ("lowest_top_ghz", "highest_bottom_ghz", "top_short_pct", "bottom_short_pct"):
            print(f"{name} = {summary[name]:.4f}")
        print(f"covered = {int(summary['covered'])}")
        print(f"cpu_minutes = {cpu_minutes():.3f}")
        raise SystemExit(0)
    if args.dac:
        summary = dac_mismatch(chosen, args.folder, args.seeds, args.workers)
    elif args.standby:
        summary = standby_current(chosen, args.folder)
    elif args.bias:
        point = parse_points(args.points)[0] if args.points else (9, 256)
        summary = bias_shift(chosen, args.folder, args.workers, point)
        print(f"dco_bias_shift_pct_per_10mv = {summary['dco_bias_shift_pct_per_10mv']:.3f}")
    elif args.reference:
        summary = {"points": reference_points(chosen, args.folder, parse_points(args.reference), args.workers)}
    elif args.points:
        summary = {"points": tuning_points(chosen, args.folder, parse_points(args.points), args.workers)}
    else:
        summary = measure_bands(chosen, args.folder, args.workers)
    text = json.dumps(summary, indent=1)
    Path(args.folder, "summary.json").write_text(text)
    print(text)
