"""Benches of the gated ring TDC: trim, window sweep, parked node, noise shaping and the counted tap."""

import bisect
import ctypes
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import tdc_decode
from benches.common import (ROOT, Corner, SimulationError, background_priority, check_log, corner_named, cpu_minutes,
                            read_measures, run_ngspice, workers, write_deck)

BENCH_DECK = ROOT / "benches" / "tdc_bench.sp"
TAP_DECK = ROOT / "benches" / "tdc_tap.sp"
SLOTS = 40
REF_PERIOD = 4e-9
REF_HIGH = 2e-9
SHORT_PERIOD = 2.6e-9
FIRST_REF = 3e-9
BASELINE_AT = 2.5e-9
MAX_STEP = 5e-12
RETRY_STEPS = (4e-12, 2e-12)
SOURCE_EDGE = 15e-12
RELEASE = 0.7e-9
ENABLE = 1.5e-9
IDLE_STEP = 40e-12
QUIET_SLOPE = 0.1e9
RETRY_HOLD = 100e-12
BUSY_LEAD = 30e-12
BUSY_GUARD = 200e-12
BUSY_SETTLE = 400e-12

STATE = [f"s{i}" for i in range(7)]
COUNT = [f"ca{k}" for k in range(6)]
OUTPUTS = STATE + COUNT + ["sign", "busy"]
PROBES = ["ref", "div", *OUTPUTS, "xtdc.r0", "xtdc.t0", "xtdc.win"]

LEAF_CELLS = ["bit_buffer", "toggle_flop", "reset_flop", "cycle_counter", "schmitt_tap", "gated_ring", "pfd_window"]

TRIM_WINDOWS = 2
SWEEP_HALF_SPAN = 5
SWEEP_STEP = 1e-12
LOCATE_WINDOW = 260e-12
PARK_SPACING = 5e-3
PARK_SIDE = 3
KNOWN_WINDOW = 250e-12
SHAPING_WINDOWS = 33
SHAPING_BASE = 80e-12
SHAPING_SEED = 7
DEAD_ZONE_WINDOWS = [w * 1e-12 for w in range(20, 121, 20)]


def tdc_cells():
    """Leaf cells that a TDC deck needs; the TDC uses no kit cell."""
    return list(LEAF_CELLS)


@dataclass
class Slot:
    """One reference period: DIV's source edge after REF's (None: no DIV edge), trim mode, reset after the sample."""

    window: float | None = None
    trim: bool = False
    reset_after: bool = False


def ref_rise(k, period=REF_PERIOD):
    return FIRST_REF + k * period


def ref_fall(k, period=REF_PERIOD):
    """REF's falling edge, where the logic samples: 2 ns after its rise in every run, as in the loop.

    A tap whose node parks within a few millivolts of its threshold takes hundreds of picoseconds
    to switch at ss_hot, so a sample earlier than the loop's would read the counter mid-ripple.
    """
    return ref_rise(k, period) + REF_HIGH


def busy_spans(slots, period=REF_PERIOD):
    """Spans in which a run keeps ngspice's own step: the start-up, each source edge and each window.

    Each span starts a little before its edge, so the step that meets the edge is the one a plain run
    takes there, and it lasts until the TDC has mostly settled. A trim window needs no span of its
    own, since the running ring keeps the step short.
    """
    low = period - REF_HIGH
    edges = [RELEASE, ENABLE]
    spans = [(0.0, BUSY_GUARD)]
    trim_before = False
    for k, slot in enumerate(slots):
        rise = ref_rise(k, period)
        edges += [rise, rise + REF_HIGH]
        if slot.trim != trim_before:
            edges.append(rise - 0.8 * low)
        trim_before = slot.trim
        if slot.window is not None:
            spans.append((rise + min(slot.window, 0.0) - BUSY_LEAD, rise + max(slot.window, 0.0) + BUSY_SETTLE))
            edges.append(rise + slot.window + period / 4)
        if slot.reset_after:
            edges += [rise + REF_HIGH + 0.3 * low, rise + REF_HIGH + 0.7 * low]
    spans += [(edge - BUSY_LEAD, edge + BUSY_GUARD) for edge in edges]
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1] + 2 * IDLE_STEP:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((max(start, 0.0), end))
    return merged


def source_corners(slots, stop, period=REF_PERIOD):
    """Corners of the bench deck's sources up to STOP, the breakpoints that a long step must not pass."""
    low = period - REF_HIGH
    corners = [RELEASE - SOURCE_EDGE, RELEASE, ENABLE - SOURCE_EDGE, ENABLE]
    for k in range(SLOTS):
        rise = ref_rise(k, period)
        window = slots[k].window if k < len(slots) and slots[k].window is not None else 0.0
        corners += [rise - SOURCE_EDGE / 2, rise + SOURCE_EDGE / 2, rise + REF_HIGH - SOURCE_EDGE / 2,
                    rise + REF_HIGH + SOURCE_EDGE / 2]
        for edge in (rise + window, rise + window + period / 4, rise - 0.8 * low, rise + REF_HIGH + 0.3 * low,
                     rise + REF_HIGH + 0.7 * low):
            corners += [edge - SOURCE_EDGE, edge]
    return sorted(t for t in corners if 0 < t < stop)


def step_plan(slots, stop, period=REF_PERIOD):
    """Where a run may take long steps: the gaps between busy spans, and the breakpoints within them."""
    busy = busy_spans(slots, period)
    idle = [(a[1], b[0]) for a, b in zip(busy, busy[1:])] + [(busy[-1][1], stop)]
    return {"idle": [span for span in idle if span[1] > span[0]], "corners": source_corners(slots, stop, period),
            "step": IDLE_STEP, "slope": QUIET_SLOPE, "hold": RETRY_HOLD}


class Stalled(SimulationError):
    """A run that stalled with "timestep too small" at the last step it was allowed."""


class NoEdge(SimulationError):
    """A rising sweep without the single counted edge that the park run is placed on."""


class OutOfReach(SimulationError):
    """A park level that the sweep's windows do not reach."""


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


def paced_ngspice(deck, plan):
    """Run DECK in shared ngspice, lengthening the step where PLAN allows; the log goes beside the deck.

    Inside the busy spans ngspice keeps its own step, so those parts run exactly as a plain run.
    In an idle span the step doubles up to the idle step while every node of the deck, device-internal
    nodes aside, moves slower than the quiet slope, so a tap that resolves slowly during the hold is
    still followed at the bench's step. After a failed step the run keeps ngspice's step for a while.
    """
    deck, plan = Path(deck), json.loads(Path(plan).read_text())
    idle, corners = plan["idle"], plan["corners"]
    starts = [span[0] for span in idle]
    os.chdir(deck.parent)
    library = ctypes.CDLL("libngspice.so")
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    log = open(deck.with_suffix(".log"), "w")
    state = {"hold": -1.0, "longer": 0, "refused": 0, "nodes": None}

    def printed(text, ident, user):
        line = text.decode(errors="replace")
        log.write(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        log.write("\n")
        return 0

    def last_two(name):
        found = library.ngGet_Vec_Info(name.encode())
        if not found or found.contents.length < 2:
            return None
        vector = found.contents
        return vector.real[vector.length - 2], vector.real[vector.length - 1]

    def nodes():
        names, found = library.ngSpice_AllVecs(library.ngSpice_CurPlot()), []
        for k in range(100000):
            if not names[k]:
                break
            name = names[k].decode()
            if name != "time" and "#" not in name and not name.startswith("i("):
                found.append(name)
        return found

    def quiet(times):
        if state["nodes"] is None:
            state["nodes"] = nodes()
        watched, limit = state["nodes"], plan["slope"] * (times[1] - times[0])
        for k, name in enumerate(watched):
            values = last_two(name)
            if values is None or abs(values[1] - values[0]) > limit:
                watched.insert(0, watched.pop(k))
                return False
        return bool(watched)

    def synced(time, delta, unused, redo, ident, location, user):
        if redo:
            state["hold"] = time + plan["hold"]
            return 0
        k = bisect.bisect_right(starts, time) - 1
        if time < state["hold"] or k < 0 or not time < idle[k][1]:
            return 0
        times = last_two("time")
        if times is None or not times[1] > times[0]:
            return 0
        end = idle[k][1]
        j = bisect.bisect_right(corners, time + 1e-18)
        if j < len(corners):
            end = min(end, corners[j])
        step = min(plan["step"], 2 * (times[1] - times[0]), end - time)
        if step > delta[0] and step > 1e-15:
            if quiet(times):
                delta[0] = step
                state["longer"] += 1
            else:
                state["refused"] += 1
        return 0

    text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    ended = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    sync = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
    callbacks = (text(printed), text(lambda *args: 0), ended(lambda *args: 0), sync(synced))
    library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None)

    # ngspice calls the sync callback after it has cut the step to the largest step and to the next
    # breakpoint, so a longer step set there is taken; the corners in the plan stand in for the breakpoints
    ident = ctypes.c_int(0)
    library.ngSpice_Init_Sync(None, None, callbacks[3], ctypes.byref(ident), None)
    library.ngSpice_Command(f"source {deck.name}".encode())
    log.write(f"Idle steps lengthened = {state['longer']}\nIdle steps kept short = {state['refused']}\n"
              f"Nodes watched = {len(state['nodes'] or [])}\n")
    log.close()
    return 0


def run_paced(deck, plan):
    """paced_ngspice in a process of its own, so its CPU counts with the bench's and a crash stays there."""
    deck, plan = Path(deck).resolve(), Path(plan).resolve()
    done = subprocess.run([sys.executable, "-c", "import sys; from benches.tdc import paced_ngspice; "
                           "sys.exit(paced_ngspice(sys.argv[1], sys.argv[2]))", str(deck), str(plan)],
                          cwd=deck.parent, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1", "PYTHONPATH": str(ROOT)})
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        raise SimulationError(f"paced ngspice exited {done.returncode} on {deck.name}; see {log}")
    check_log(text)
    if "ngspice-" not in text or "done" not in text:
        raise SimulationError(f"paced ngspice did not finish {deck.name}; see {log}")
    return text


def slot_params(slots, stop, max_step, period=REF_PERIOD):
    """The .param lines that fill the bench deck's slots; unused slots stay idle."""
    slots = list(slots)
    if not 0 < len(slots) <= SLOTS:
        raise ValueError(f"a run takes 1 to {SLOTS} slots, got {len(slots)}")
    for k, slot in enumerate(slots):
        if slot.window is not None and not -0.1 * period < slot.window < 0.5 * period:
            raise ValueError(f"slot {k} has DIV {slot.window:g} s from REF, outside the slot's window range")
    padded = slots + [Slot()] * (SLOTS - len(slots))
    values = {
        "div": [slot.window or 0.0 for slot in padded],
        "has": [int(slot.window is not None) for slot in padded],
        "trim": [int(slot.trim) for slot in padded],
        "reset": [int(slot.reset_after) for slot in padded],
    }
    if not period >= REF_HIGH + 0.5e-9:
        raise ValueError(f"a period of {period:g} s leaves no time to reset after the sample")
    lines = [f".param period={period:g} high={REF_HIGH:g} stop={stop:.6g} maxstep={max_step:g}"]
    for key, column in values.items():
        lines.append(".param " + " ".join(f"{key}{k + 1}={value:.6g}" for k, value in enumerate(column)))
    return lines


@dataclass
class Run:
    """A finished TDC run: its waveform columns, supply current and simulator statistics."""

    time: np.ndarray
    columns: dict
    vdd: float
    supply_current: float = 0.0
    stats: dict = field(default_factory=dict)
    name: str = ""
    period: float = REF_PERIOD
    step: float = MAX_STEP

    def signal(self, name):
        if name not in self.columns:
            raise SimulationError(f"waveform has no column {name}")
        return self.columns[name]


def simulate(slots, corner, folder, name="tdc", period=REF_PERIOD, steps=(MAX_STEP, *RETRY_STEPS)):
    """Run the bench deck with SLOTS in FOLDER and read its waveforms.

    A run that stalls with "timestep too small" is run again at the next of STEPS (4 ps and then
    2 ps), because the stall depends on the step sequence (TDC bench convergence note). The nearest
    step moves the counted edges least against the runs that did not stall. Between the TDC's busy
    spans the run takes longer steps (step_plan, paced_ngspice).
    """
    folder = Path(folder)
    stop = ref_fall(len(slots) - 1, period) + 0.2e-9
    plan = folder / f"{name}.plan.json"
    for step in steps:
        body = "\n".join(slot_params(slots, stop, step, period) + [f".include {BENCH_DECK}"])
        deck = write_deck(folder, name, f"gated ring TDC bench, {name}", corner, body,
                          cells=tdc_cells(), levels=["tdc.sp"])
        plan.write_text(json.dumps(step_plan(slots, stop, period)))
        try:
            log = run_paced(deck, plan)
            break
        except SimulationError as error:
            # the log, not the error, decides: a stall can follow singular-matrix warnings
            log_path = Path(deck).with_suffix(".log")
            stalled = log_path.is_file() and "timestep too small" in log_path.read_text(errors="replace").lower()
            if stalled and step == steps[-1]:
                raise Stalled(f"run {name}: {error}") from error
            if not stalled:
                raise SimulationError(f"run {name}: {error}") from error
            log_path.replace(log_path.with_suffix(f".stalled-{step * 1e12:g}ps.log"))
    try:
        current = read_measures(log, ["supply_current"])["supply_current"]
        run = waveform_run(folder / "wave.txt", corner.vdd, current)
    except SimulationError as error:
        raise SimulationError(f"run {name}: {error}") from error
    run.stats = simulator_stats(log)
    run.stats["max_step_ps"] = step * 1e12
    run.name, run.period, run.step = name, period, step
    return run


STAT_LINES = {
    "Total analysis time": "cpu_s",
    "Transient timepoints": "steps",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Idle steps lengthened": "long_steps",
}


def simulator_stats(log):
    """CPU seconds, steps, iterations and equations that ngspice printed."""
    found = {}
    for line in log.splitlines():
        for label, key in STAT_LINES.items():
            if line.strip().startswith(label) and "=" in line:
                try:
                    found[key] = float(line.split("=")[-1].split()[0])
                except ValueError:
                    continue
    return found


def waveform_run(path, vdd, current=0.0):
    """Columns of a single-scale wrdata table with a header line, keyed by probe name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as table:
        header = table.readline().split()
    expected = ["time"] + [f"v({probe})" for probe in PROBES]
    if header != expected:
        raise SimulationError(f"waveform {path} has columns {header[:4]}... , not the bench's probes")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected) or data.shape[0] < 2:
        raise SimulationError(f"waveform {path} has {data.shape} values, not the bench's probes")
    columns = {probe: data[:, i + 1] for i, probe in enumerate(PROBES)}
    return Run(data[:, 0], columns, vdd, current)


def crossings(time, values, level, rising):
    """Times where VALUES crosses LEVEL in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise SimulationError("crossings need matching time and value arrays of two or more points")
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bits_at(time, values, instants, threshold):
    """Logic levels of VALUES at INSTANTS (1 above THRESHOLD)."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise SimulationError("sample instant outside the waveform")
    return [int(v > threshold) for v in np.interp(instants, time, values)]


@dataclass
class Reading:
    state: tuple
    count: tuple
    sign: int
    busy: int

    @property
    def position(self):
        return tdc_decode.position(self.state, self.count)


def readings(run, instants):
    """Outputs at each instant, as the logic samples them."""
    half = run.vdd / 2
    bits = {name: bits_at(run.time, run.signal(name), instants, half) for name in OUTPUTS}
    return [Reading(tuple(bits[name][i] for name in STATE), tuple(bits[name][i] for name in COUNT),
                    bits["sign"][i], bits["busy"][i]) for i in range(len(instants))]


def ref_edges(run):
    """REF's rising and falling edges at the TDC pin."""
    half = run.vdd / 2
    ref = run.signal("ref")
    return crossings(run.time, ref, half, True), crossings(run.time, ref, half, False)


def closed_positions(run, instants):
    """Positions at INSTANTS; every sample must see the window closed."""
    found = readings(run, instants)
    for instant, reading in zip(instants, found):
        if reading.busy:
            raise SimulationError(f"window still open at the sample at {instant * 1e9:.3f} ns")
    return [reading.position for reading in found]


def slot_samples(run, slots):
    """The baseline instant before the first REF edge and REF's falling edge in each of SLOTS (indices)."""
    _, falls = ref_edges(run)
    samples = []
    for k in slots:
        near = falls[np.abs(falls - ref_fall(k, run.period)) < 0.2 * run.period]
        if len(near) != 1:
            raise SimulationError(f"slot {k} has {len(near)} REF falling edges at the pin")
        samples.append(float(near[0]))
    return [BASELINE_AT] + samples


def baseline_checked(run, count, slots=None):
    """Positions at the baseline and after each of COUNT slots (or the SLOTS given); the baseline must read 0."""
    samples = slot_samples(run, range(count) if slots is None else slots)
    positions = closed_positions(run, samples)
    if positions[0] != 0:
        raise SimulationError(f"the reading after reset is position {positions[0]}, not 0")
    return positions, samples


def pin_skews(run, count):
    """DIV's pin edge minus REF's in each slot that has a DIV edge (None elsewhere)."""
    half = run.vdd / 2
    rises, _ = ref_edges(run)
    divs = crossings(run.time, run.signal("div"), half, True)
    found = []
    for k in range(count):
        start = ref_rise(k, run.period)
        ref_pin = rises[np.abs(rises - start) < 0.2 * run.period]
        div_pin = divs[(divs > start - 0.2 * run.period) & (divs < start + 0.6 * run.period)]
        if len(ref_pin) != 1 or len(div_pin) > 1:
            raise SimulationError(f"slot {k} has {len(ref_pin)} REF and {len(div_pin)} DIV edges")
        found.append(float(div_pin[0] - ref_pin[0]) if len(div_pin) else None)
    return found


def level_at(run, name, instants):
    return np.interp(np.asarray(instants, dtype=float), run.time, run.signal(name))


# measurements

def sweep_deviation(counts, around=None):
    """Largest distance, in LSB, of a swept count from the integer unit step that fits it best; with
    AROUND, from the unit step from AROUND to AROUND + 1, the positions the sweep is placed across."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2 or not np.all(np.isfinite(counts)):
        raise ValueError("a sweep needs two or more finite counts")
    best = np.inf
    for split in range(counts.size + 1):
        levels = counts - (np.arange(counts.size) >= split)
        middle = (levels.max() + levels.min()) / 2
        for low in (np.floor(middle), np.ceil(middle)) if around is None else (around,):
            best = min(best, float(np.max(np.abs(levels - low))))
    return best


def shaping_fit(counts, windows, lsb):
    """Largest distance, in stages, of the summed counts from summed window time over LSB.

    A constant offset per window (within eight stages, since the window gate stretches every
    window by several) and the starting residue are fitted so that the largest distance is least;
    it returns that distance and the offset in the unit of WINDOWS.
    """
    counts = np.asarray(counts, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if counts.shape != windows.shape or counts.size < 3:
        raise ValueError("counts and windows must be equal lists of three or more")
    if not lsb > 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    error = np.cumsum(counts) - np.cumsum(windows) / lsb
    index = np.arange(1, counts.size + 1, dtype=float)
    slopes = np.linspace(-8.0, 8.0, 16001)
    residual = error[None, :] - slopes[:, None] * index[None, :]
    spread = (residual.max(axis=1) - residual.min(axis=1)) / 2
    best = int(np.argmin(spread))
    return float(spread[best]), float(slopes[best] * lsb)


def parked_errors(counts, windows, offset, lsb):
    """Error, in LSB, of each known window's count against its length plus the fitted offset per window."""
    counts = np.asarray(counts, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if counts.shape != windows.shape or counts.size == 0:
        raise ValueError("counts and windows must be equal, non-empty lists")
    if not lsb > 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    return counts - (windows + offset) / lsb


# runs

def trim_slots(windows=TRIM_WINDOWS):
    """Trim windows from the first REF edge, each opened in one slot and closed in the next.

    A REF edge without trim or DIV would open a window that only DIV closes, so no slot is idle.
    """
    return [Slot(trim=True) for _ in range(2 * windows)]


def trim_result(run, windows=TRIM_WINDOWS):
    """Stage counts of the trim windows and the REF period at the pin."""
    positions, _ = baseline_checked(run, 2 * windows, [1 + 2 * i for i in range(windows)])
    counts = tdc_decode.stage_counts(positions)
    rises, _ = ref_edges(run)
    rises = rises[rises > FIRST_REF - 0.5e-9]
    if len(rises) < 2:
        raise SimulationError("the trim run has fewer than two REF edges")
    return counts, float(np.mean(np.diff(rises)))


def trim_run(corner, folder):
    """The trim figures and the run they came from."""
    run = simulate(trim_slots(), corner, Path(folder) / "trim", "trim")
    counts, period = trim_result(run)
    if len(counts) != TRIM_WINDOWS or min(counts) <= 0:
        raise SimulationError(f"trim windows read {counts}")
    n_ref = float(np.mean(counts))
    return {
        "trim_counts": counts,
        "n_ref": n_ref,
        "lsb_ps": period / n_ref * 1e12,
        "max_ring_cycles": max(counts) / tdc_decode.PHASES,
    }, run


def measure_trim(corner=None, folder=".", workers=2):
    """lsb_ps, n_ref and the largest ring-cycle count in one REF period, from the trim windows (one run)."""
    figures, _ = trim_run(corner or Corner.from_env(), folder)
    return figures


def locate_slots():
    """The locate window, then the short windows of the dead-zone sweep, each from reset."""
    return [Slot(window=w, reset_after=True) for w in [LOCATE_WINDOW, *DEAD_ZONE_WINDOWS]]


def dead_zone(skews, counts):
    """Longest pin skew that reads no stage; 0 when even the shortest window reads one or more.

    The skews must rise and the counts may not fall, since a count that drops as the window grows
    is a broken sweep rather than a dead zone.
    """
    skews = np.asarray(skews, dtype=float)
    counts = np.asarray(counts)
    if skews.shape != counts.shape or skews.size < 2 or not np.all(np.isfinite(skews)):
        raise ValueError("a dead-zone sweep needs two or more windows with finite skews and a count each")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("dead-zone windows must rise")
    if np.any(np.diff(counts) < 0):
        raise SimulationError(f"dead-zone counts {counts.tolist()} fall as the window grows")
    if counts[-1] == 0:
        raise SimulationError(f"no window up to {skews[-1] * 1e12:.0f} ps started the ring")
    empty = np.nonzero(counts == 0)[0]
    return float(skews[empty[-1]]) if len(empty) else 0.0


def dead_zone_result(run):
    """Pin skews and stage counts of the dead-zone windows, which follow the locate window."""
    count = 1 + len(DEAD_ZONE_WINDOWS)
    positions, _ = baseline_checked(run, count)
    skews = pin_skews(run, count)[1:]
    return skews, positions[2:]


def counted_edges(run):
    """Source windows that stop the ring on s0's second rising edge (15 stages) and second falling edge (22).

    The ring keeps moving while its gate shuts, and by an amount that depends on the window's
    length, so the locate window is about as long as the swept ones and its effective stop is
    taken from its own reading: the last transition it counted.
    """
    half = run.vdd / 2
    positions, _ = baseline_checked(run, 1)
    counted = positions[1]
    skew = pin_skews(run, 1)[0]
    rises, _ = ref_edges(run)
    start = rises[np.abs(rises - ref_rise(0, run.period)) < 0.2 * run.period][0]
    up = crossings(run.time, run.signal("xtdc.r0"), half, True)
    up = up[(up > start) & (up < start + skew + 0.5 * run.period)]
    if len(up) < 2 or counted < 15:
        raise SimulationError(f"the locate window counted {counted} stages, too few to find s0's edges")
    stage = (up[1] - up[0]) / tdc_decode.PHASES
    transition = lambda n: up[0] + (n - 1) * stage
    latency = transition(counted) - (start + skew)
    source_offset = LOCATE_WINDOW - skew
    return {
        "rising": float(transition(15) - latency - start + source_offset),
        "falling": float(transition(22) - latency - start + source_offset),
        "stage": float(stage),
    }


def calibration_slots(edges):
    """Two windows near each counted edge, 0.7 stage apart, to see which side of each the count steps."""
    stage = edges["stage"]
    windows = [edges["rising"], edges["rising"] + 0.7 * stage, edges["falling"] - 0.7 * stage, edges["falling"]]
    return [Slot(window=w, reset_after=True) for w in windows], windows


def edge_estimate(windows, positions, position):
    """Window near which the count first reaches POSITION, from two windows.

    The middle of the pair where they bracket the step, else half their spacing beyond the nearer
    one. The parked level is no guide, because the tap switches on the node's level before the
    gate's kick.
    """
    (w0, w1), (p0, p1) = windows, positions
    spacing = w1 - w0
    if not spacing > 0:
        raise ValueError("calibration windows must increase")
    if p0 < position <= p1:
        return float((w0 + w1) / 2)
    if p0 >= position:
        return float(w0 - spacing / 2)
    return float(w1 + spacing / 2)


def refined_edges(run, windows):
    """Windows near which s0's tap counts its second rising edge (15) and falls for the second time (22)."""
    positions, _ = baseline_checked(run, len(windows))
    positions = positions[1:]
    return {
        "rising": edge_estimate(windows[0:2], positions[0:2], 15),
        "falling": edge_estimate(windows[2:4], positions[2:4], 22),
    }


def sweep_slots(edges):
    windows = []
    for centre in (edges["rising"], edges["falling"]):
        windows += [centre + (i - SWEEP_HALF_SPAN) * SWEEP_STEP for i in range(2 * SWEEP_HALF_SPAN + 1)]
    return [Slot(window=w, reset_after=True) for w in windows], windows


def sweep_result(run, count):
    positions, samples = baseline_checked(run, count)
    skews = pin_skews(run, count)
    levels = level_at(run, "xtdc.r0", samples[1:])
    return skews, positions[1:], levels


def counted_edge_window(windows, counts):
    """Middle of the last window that left s0 uncounted (14) and the first that counted it (15)."""
    counts = np.asarray(counts)
    if np.any(np.diff(counts) < 0):
        raise NoEdge(f"the rising sweep read {counts.tolist()}, a count that falls as the window grows")
    found = np.nonzero(counts >= 15)[0]
    if not len(found) or found[0] == 0:
        raise NoEdge("the rising sweep did not cross s0's counted edge")
    return float((windows[found[0] - 1] + windows[found[0]]) / 2)


def threshold_levels(threshold):
    """Parked levels 5 mV apart across the tap's threshold, three on each side."""
    return [threshold + k * PARK_SPACING for k in range(-PARK_SIDE, PARK_SIDE + 1)]


def rising_run(levels, start, step):
    """Last index, from START in direction STEP, of the run over which the parked level keeps rising."""
    k = start
    while 0 <= k + step < len(levels) and (levels[k + step] - levels[k]) * step > 0:
        k += step
    return k


def park_windows(sweep_windows, sweep_counts, sweep_levels, threshold):
    """First windows that park s0 at the tap's threshold levels and on both sides of the counted edge.

    The gating kick and the tap's own switching pull a node that was just counted well under the
    tap's threshold (at ff_cold the sweep parked the last uncounted window at 444 mV and the first
    counted one at 428 mV, with the threshold at 496 mV), so levels across the threshold alone all
    read 15. Three levels 5 mV apart are added on each side of the edge. Each level is placed on
    the rising sweep's parked levels: on the counted side where that side reaches it, else on the
    uncounted side, else across the edge. Three more windows split the swept picosecond in which
    the count steps, where the tap switches as the gate shuts and the sweep gives no level.
    """
    windows = np.asarray(sweep_windows, dtype=float)
    counts = np.asarray(sweep_counts)
    levels = np.asarray(sweep_levels, dtype=float)
    if not windows.shape == counts.shape == levels.shape or windows.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("a park placement needs a window, count and parked level for each swept window")
    counted_edge_window(windows, counts)
    k = int(np.nonzero(counts >= 15)[0][0])
    low, high = rising_run(levels, k - 1, -1), rising_run(levels, k, 1)
    top, bottom = levels[k - 1], levels[k]
    sides = {False: (levels[low:k], windows[low:k]), True: (levels[k:high + 1], windows[k:high + 1])}

    targets = [(level, level >= bottom if level >= bottom or level <= top else None)
               for level in threshold_levels(threshold)]
    targets += [(top - i * PARK_SPACING, False) for i in range(PARK_SIDE)]
    targets += [(bottom + i * PARK_SPACING, True) for i in range(PARK_SIDE)]

    placed = []
    for level, counted in targets:
        if any(side == counted and abs(level - other) < PARK_SPACING / 2 for other, side, _ in placed):
            continue
        if counted is None:
            window = np.interp(level, [top, bottom], windows[k - 1:k + 1])
        else:
            side_levels, side_windows = sides[counted]
            if not side_levels[0] - 1e-6 <= level <= side_levels[-1] + 1e-6:
                where = "counted" if counted else "uncounted"
                raise OutOfReach(f"the sweep's {where} windows park s0 at {side_levels[0] * 1e3:.0f} to "
                                 f"{side_levels[-1] * 1e3:.0f} mV, short of {level * 1e3:.0f} mV")
            window = np.interp(level, side_levels, side_windows)
        placed.append((level, counted, float(window)))
    for i in range(1, PARK_SIDE + 1):
        window = windows[k - 1] + i / (PARK_SIDE + 1) * (windows[k] - windows[k - 1])
        if not any(abs(window - other) < SWEEP_STEP / 8 for _, _, other in placed):
            placed.append((None, None, float(window)))
    if 2 * len(placed) > SLOTS:
        raise ValueError(f"{len(placed)} park pairs need more than {SLOTS} slots")
    return sorted(window for _, _, window in placed)


def parked_run(corner, folder, sweep_windows, sweep, threshold):
    """The park run at the step of the sweep run that placed it, and any sweep run again to place it.

    Between a 5 ps and a 4 ps run the same window parks s0 up to 70 mV apart at ff_cold, and the
    counted edge moves by about 1 ps, so a park run that stalls is not simply repeated at a smaller
    step. The rising sweep is run again at that step, centred on the edge it found, and the park
    is placed anew from it. A sweep whose windows do not reach every level is run again centred
    on the edge at its own step.
    """
    folder = Path(folder)
    steps = (MAX_STEP, *RETRY_STEPS)
    windows, count = list(sweep_windows), len(sweep_windows)
    _, counts, levels = sweep_result(sweep, count)
    step, maps, centred = sweep.step, [], False

    def again(allowed):
        centre = counted_edge_window(windows, counts)
        placed = [centre + (i - SWEEP_HALF_SPAN) * SWEEP_STEP for i in range(count)]
        slots = [Slot(window=w, reset_after=True) for w in placed]
        name = f"resweep{len(maps) + 1}"
        remap = simulate(slots, corner, folder / name, name, SHORT_PERIOD, steps=allowed)
        maps.append(remap)
        return placed, *sweep_result(remap, count)[1:], remap.step

    while True:
        try:
            first_windows = park_windows(windows, counts, levels, threshold)
        except OutOfReach:
            if centred:
                raise
            windows, counts, levels, step = again(tuple(s for s in steps if s <= step))
            centred = True
            continue
        try:
            park = simulate(park_slots(first_windows), corner, folder / "park", "park", SHORT_PERIOD, steps=(step,))
            return park, first_windows, maps
        except Stalled:
            log = folder / "park" / "park.log"
            if log.is_file():
                log.replace(log.with_suffix(f".stalled-{step * 1e12:g}ps.log"))
            smaller = tuple(s for s in steps if s < step)
            if not smaller:
                raise
            windows, counts, levels, step = again(smaller)
            centred = True


def park_slots(first_windows):
    slots = []
    for window in first_windows:
        slots += [Slot(window=window), Slot(window=KNOWN_WINDOW, reset_after=True)]
    return slots


def park_result(run, count, offset, lsb):
    """Errors of the known second windows, the parked levels of s0, the first windows' counts and the largest gating kick.

    Each pair starts from reset, so a first window's count is its position.
    """
    positions, samples = baseline_checked(run, 2 * count)
    skews = pin_skews(run, 2 * count)
    known = [skews[2 * i + 1] for i in range(count)]
    firsts = [tdc_decode.stage_count(0, positions[1 + 2 * i]) for i in range(count)]
    counts = [tdc_decode.stage_count(positions[1 + 2 * i], positions[2 + 2 * i]) for i in range(count)]
    parked = level_at(run, "xtdc.r0", [samples[1 + 2 * i] for i in range(count)])
    errors = parked_errors(counts, known, offset, lsb)
    return errors, parked, firsts, gating_kick(run, count)


def parked_edge_checked(first_counts, parked, threshold):
    """Fail a park run whose first windows all read one count, or that parks s0 on one side of the threshold.

    Either way no pair has tested the node parked at the counted edge.
    """
    first_counts, parked = list(first_counts), np.asarray(parked, dtype=float)
    if not first_counts or len(first_counts) != parked.size:
        raise ValueError("a park check needs a first count and a parked level for each pair")
    if len(set(first_counts)) < 2:
        raise SimulationError(f"every first window read {first_counts[0]} stages, so no pair parked s0 "
                              "on both sides of the counted edge")
    below, above = int(np.sum(parked < threshold)), int(np.sum(parked >= threshold))
    if min(below, above) < PARK_SIDE:
        raise SimulationError(f"{below} parked levels fall under the tap's threshold of {threshold * 1e3:.1f} mV "
                              f"and {above} over it, fewer than {PARK_SIDE} on a side")


def gating_kick(run, count):
    """Largest fall of the parked s0 while the gate shuts after the first window and opens for the second."""
    half = run.vdd / 2
    gate = run.signal("xtdc.win")
    shut = crossings(run.time, gate, half, False)
    opened = crossings(run.time, gate, half, True)
    _, falls = ref_edges(run)
    worst = 0.0
    for i in range(count):
        first, second = ref_rise(2 * i, run.period), ref_rise(2 * i + 1, run.period)
        close = shut[(shut > first) & (shut < first + 0.5 * run.period)]
        reopen = opened[(opened > second - 0.1 * run.period) & (opened < second + 0.5 * run.period)]
        sample = falls[np.abs(falls - ref_fall(2 * i, run.period)) < 0.2 * run.period]
        if not len(close) or not len(reopen) or not len(sample):
            raise SimulationError(f"park pair {i} has no gate edges to measure the kick")
        at_close, parked, at_open = level_at(run, "xtdc.r0", [close[0], sample[0], reopen[0]])
        worst = max(worst, at_close - parked, parked - at_open)
    return worst


def shaping_windows(lsb, seed=SHAPING_SEED):
    """Dithered source windows: whole stages drawn at random, the first half ending late in a stage, the rest early.

    A TDC that loses its residue gains the first half's fractions and then loses the second half's,
    so its summed count leaves the summed gate time by several stages, while a shaping one stays within one.
    """
    rng = np.random.default_rng(seed)
    half = SHAPING_WINDOWS // 2
    fractions = np.concatenate([0.73 + 0.04 * rng.random(half), 0.23 + 0.04 * rng.random(SHAPING_WINDOWS - half)])
    stages = rng.integers(0, 4, SHAPING_WINDOWS)
    return SHAPING_BASE + (stages + fractions) * lsb


def shaping_slots(lsb):
    return [Slot(window=float(w)) for w in shaping_windows(lsb)]


def shaping_result(run, lsb):
    """Shaping figure over the windows after the first, which starts from reset and so has its own offset."""
    positions, _ = baseline_checked(run, SHAPING_WINDOWS)
    counts = tdc_decode.stage_counts(positions[1:])
    skews = pin_skews(run, SHAPING_WINDOWS)[1:]
    if any(skew is None for skew in skews):
        raise SimulationError("a shaping window has no DIV edge")
    error, offset = shaping_fit(counts, skews, lsb)
    return error, offset, counts


def measure_tap(corner, folder):
    """The counted tap's thresholds from its own deck, ramped slowly up and down."""
    folder = Path(folder)
    deck = write_deck(folder, "tap", "counted tap hysteresis", corner, f".include {TAP_DECK}", cells=tdc_cells())
    log = run_ngspice(deck)
    found = read_measures(log, ["rising_v", "falling_v"])
    if not 0 < found["falling_v"] < found["rising_v"] < corner.vdd:
        raise SimulationError(f"tap thresholds {found} are out of order")
    return {**found, "stats": simulator_stats(log)}


class Bench:
    """Every TDC figure at one corner, each with the run it came from."""

    def __init__(self, corner, folder, workers):
        self.corner, self.folder, self.workers = corner, Path(folder), workers
        self.figures, self.sources, self.costs, self.details, self.missing = {}, {}, {}, {}, {}
        self.stage = "locate"

    def record(self, name, value, run):
        self.figures[name] = float(value)
        self.sources[name] = run

    def cost(self, run):
        self.costs[run.name] = run.stats

    def run(self):
        corner, folder = self.corner, self.folder
        # two runs side by side whatever the worker count (the trim with the locate run, the shaping run
        # with the sweep and the park), since this chain sets the bench's time, in the faults check too
        with ThreadPoolExecutor(max_workers=2) as pool:
            trim_job = pool.submit(trim_run, corner, folder)
            locate_job = pool.submit(simulate, locate_slots(), corner, folder / "locate", "locate", SHORT_PERIOD)
            locate = locate_job.result()
            tap = pool.submit(measure_tap, corner, folder / "tap").result()
            self.stage = "locate"
            guesses, guess_windows = calibration_slots(counted_edges(locate))
            dead_skews, dead_counts = dead_zone_result(locate)
            calibration = pool.submit(simulate, guesses, corner, folder / "calibrate", "calibrate",
                                      SHORT_PERIOD).result()
            self.stage = "calibrate"
            edges = refined_edges(calibration, guess_windows)
            slots, windows = sweep_slots(edges)
            sweep_job = pool.submit(simulate, slots, corner, folder / "sweep", "sweep", SHORT_PERIOD)
            trim, trimmed = trim_job.result()
            shaping_job = pool.submit(simulate, shaping_slots(trim["lsb_ps"] * 1e-12), corner, folder / "shaping", "shaping")
            sweep = sweep_job.result()

            self.stage = "sweep"
            skews, counts, levels = sweep_result(sweep, len(slots))
            half = len(slots) // 2
            park_job = pool.submit(parked_run, corner, folder, windows[:half], sweep, tap["rising_v"])
            shaping = shaping_job.result()
            # a sweep that misses its own row has no edge to park on, or one whose levels the windows do
            # not reach; its figures are still printed and the park's rows go unmeasured
            self.stage = "park"
            try:
                park, first_windows, resweeps = park_job.result()
            except (NoEdge, OutOfReach) as error:
                park, resweeps = None, []
                for name in ("tdc_parked_error_lsb", "tdc_gating_kick_mv", "tdc_tap_margin_mv"):
                    self.missing[name] = f"no park run, since {error}"
        for run in (trimmed, locate, calibration, sweep, shaping, *resweeps, park):
            if run is not None:
                self.cost(run)

        self.stage = "trim"
        lsb = trim["lsb_ps"] * 1e-12
        self.record("tdc_n_ref", trim["n_ref"], "trim")
        self.record("tdc_lsb_ps", trim["lsb_ps"], "trim")

        self.stage = "locate"
        self.record("tdc_dead_zone_ps", dead_zone(dead_skews, dead_counts) * 1e12, "locate")

        self.stage = "sweep"
        # the halves are placed across s0's counted rising (14 to 15) and falling (21 to 22) transitions
        deviation = max(sweep_deviation(counts[:half], 14), sweep_deviation(counts[half:], 21))
        self.record("tdc_sweep_step_lsb", deviation, "sweep")

        self.stage = "shaping"
        error, offset, shaping_counts = shaping_result(shaping, lsb)
        self.record("tdc_shaping_error_stages", error, "shaping")

        self.stage = "sweep"
        short_lsb = short_lsb_detail(skews, counts, half)
        self.stage = "park"
        self.record("tdc_tap_hysteresis_mv", (tap["rising_v"] - tap["falling_v"]) * 1e3, "tap")
        if park is not None:
            errors, parked, first_counts, kick = park_result(park, len(first_windows), offset, lsb)
            parked_edge_checked(first_counts, parked, tap["rising_v"])
            self.record("tdc_parked_error_lsb", np.max(np.abs(errors)), "park")
            self.record("tdc_gating_kick_mv", kick * 1e3, "park")
            self.record("tdc_tap_margin_mv", self.figures["tdc_tap_hysteresis_mv"] - kick * 1e3, "tap")
        self.details = {
            "trim_counts": trim["trim_counts"],
            "dead_zone_skews_ps": [round(skew * 1e12, 1) for skew in dead_skews],
            "dead_zone_counts": dead_counts,
            "sweep_skews_ps": [round(skew * 1e12, 2) for skew in skews],
            "sweep_counts": counts,
            "shaping_counts": shaping_counts,
            "shaping_offset_ps": offset * 1e12,
            "short_lsb_ps": short_lsb,
            "tap_thresholds_mv": [round(tap["rising_v"] * 1e3, 1), round(tap["falling_v"] * 1e3, 1)],
        }
        if park is not None:
            self.details.update({
                "parked_levels_mv": [round(float(level) * 1e3, 1) for level in parked],
                "parked_first_counts": first_counts,
                "park_step_ps": park.step * 1e12,
                "parked_errors_lsb": [round(float(e), 3) for e in errors],
            })
        return self.figures


def sweep_scale(skews, counts, half):
    """Short-window LSB and start-up offset from the windows where s0's tap counts (15) and falls (22)."""
    counts = np.asarray(counts)

    def first_reaching(start, stop, level):
        found = np.nonzero(counts[start:stop] >= level)[0]
        if not len(found) or found[0] == 0:
            raise SimulationError(f"the sweep did not cross position {level}")
        k = start + found[0]
        return (skews[k - 1] + skews[k]) / 2

    rising = first_reaching(0, half, 15)
    falling = first_reaching(half, len(counts), 22)
    lsb = (falling - rising) / 7
    if not lsb > 0:
        raise SimulationError("the swept edges are in the wrong order")
    return lsb, rising - 15 * lsb


def short_lsb_detail(skews, counts, half):
    """The sweep's short-window LSB in ps, or why it is not measured. It is a detail, so a sweep that
    skips the counted position, as a counter clocked from the ring does, still prints its own row."""
    try:
        return sweep_scale(skews, counts, half)[0] * 1e12
    except SimulationError as error:
        return f"not measured: {error}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and (len(argv) != 2 or argv[0] != "--corner"):
        print("usage: python3 -m benches.tdc [--corner NAME]", file=sys.stderr)
        return 2
    if "SIGNOFF_CORNER" in os.environ or not argv:
        corner = Corner.from_env()
    else:
        try:
            corner = corner_named(argv[1])
        except ValueError as error:
            print(error, file=sys.stderr)
            return 2
    try:
        count = workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    background_priority()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"tdc-{corner.name}")
    bench = Bench(corner, folder, count)
    try:
        figures = bench.run()
    except (SimulationError, ValueError, tdc_decode.DecodeError) as error:
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        where = "" if str(error).startswith("run ") else f"run {bench.stage}: "
        print(f"TDC bench failed: {where}{error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, reason in bench.missing.items():
        print(f"{name} not measured: {reason}", file=sys.stderr)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print("runs:")
    for name, run in bench.sources.items():
        print(f"  {name}: {run} ({folder / run})")
    for name, stats in bench.costs.items():
        print(f"  {name} cost: " + ", ".join(f"{key} {value:g}" for key, value in sorted(stats.items())))
    print("details:")
    for name, value in bench.details.items():
        print(f"  {name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
