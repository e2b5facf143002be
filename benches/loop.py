"""The loop runs: the settling run (transistor TDC, co-simulated logic, behavioural oscillator and
divider fitted at the corner) and the reference cycles on transistors alone, started in lock."""

import re
import sys
import threading
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import cosim, tdc_decode
from benches import loop_measure as measure
from benches.common import ROOT, SimulationError, read_json, read_wrdata, run_ngspice_timed, workers, write_deck

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 15e-12
RESET_RELEASE = 150e-12

# REF runs at 4 GHz while the logic leaves reset and enables the bias and DCO (the fifth edge),
# then waits for the bias to settle before the edge that releases the divider. Nothing analog
# runs before the enable, so the fast edges only save reference periods of idle simulation.
# The logic's gain from N_ref is valid at the ninth edge, and the divider is released on the
# thirteenth (RELEASE cycles after the enable), so the first window after the release is the baseline
# and the next one the first that the filter acts on.
FIRST_EDGE = 300e-12
FAST_PERIOD = 250e-12
FAST_EDGES = 12
ENABLE_EDGE = 4
BIAS_WAIT = 1.5e-9
RELEASE = 8

SETTLE_TEMPLATE = ROOT / "benches" / "loop_settle.sp"
# The settling deck's charge tolerance of 1e-16 lets truncation error set the step across every edge of
# the TDC and the reference path, so its largest step binds only between windows. At tt a 10 ps
# largest step read the same TDC offset (31.05 ps) and a mean error over the last 16 cycles within
# 0.01 ps of a 5 ps one, in 30 % fewer steps (doc/notes/loop-settling-cost.rst). At ff_cold a run at
# 10 ps stalled with "timestep too small" in two of five rehearsals, and is run again at 5 ps.
SETTLE_MAX_STEPS = (10e-12, 5e-12)
CYCLES_TEMPLATE = ROOT / "benches" / "loop_cycles.sp"

CODE_PORTS = [f"t{i}" for i in range(1, 16)] + [f"b{i}" for i in range(5)]
TDC_PORTS = [f"s{i}" for i in range(tdc_decode.STAGES)] + [f"ca{i}" for i in range(tdc_decode.COUNTER_BITS)]
SETTLE_PROBES = ["refb", "div", "sign", "busy", "tdc_en", "div_run"] + CODE_PORTS + TDC_PORTS
CYCLES_PROBES = (["refb", "div", "divclk", "ph0", "dco_en", "ph_en", "div_run", "tdc_en", "tdc_reset", "busy"]
                 + CODE_PORTS + TDC_PORTS + ["vdd", "supply"])


def ref_schedule(slow_cycles, shifts=None, first_edge=FIRST_EDGE):
    """REF rising edges: FAST_EDGES at 4 GHz from FIRST_EDGE, then SLOW_CYCLES at 250 MHz, the first
    of which releases the divider; slow edge k moves by SHIFTS[k]."""
    fast = first_edge + FAST_PERIOD * np.arange(FAST_EDGES)
    release = max(fast[ENABLE_EDGE] + BIAS_WAIT, fast[-1] + FAST_PERIOD)
    slow = release + T_REF * np.arange(slow_cycles)
    if shifts is not None:
        slow = slow + np.asarray(shifts, dtype=float)
    if np.any(np.diff(slow) < T_REF / 2) or slow[0] < fast[-1] + FAST_PERIOD:
        raise ValueError("REF schedule with edges closer than half a period")
    return fast, slow


def ref_source(fast, slow):
    """The bench's REF source: each edge 15 ps, high for half of its own period."""
    points = ["0 0"]
    for edges, period in ((fast, FAST_PERIOD), (slow, T_REF)):
        for edge in edges:
            fall = edge + period / 2
            points.append(f"{edge - EDGE / 2:.12g} 0 {edge + EDGE / 2:.12g} {{vdd}}")
            points.append(f"{fall - EDGE / 2:.12g} {{vdd}} {fall + EDGE / 2:.12g} 0")
    lines = ["vrefsrc refsrc vss pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_run(folder, name, title, corner, template, params, fast, slow, presets, cells, levels, options=""):
    """The run's deck: header and cells, the template's parameters, REF, the logic, then the template
    (OPTIONS after it, so they override its own)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not template.is_file():
        raise SimulationError(f"missing deck {template}")
    (folder / "logic.spice").write_text(cosim.logic_subckt(folder, presets))
    (folder / "ref_source.spice").write_text(ref_source(fast, slow))
    body = [f".param {key}={value:.12g}" for key, value in params.items()]
    body += [f".include {folder / 'ref_source.spice'}", f".include {folder / 'logic.spice'}",
             f".include {template}"]
    if options:
        body.append(options)
    return write_deck(folder, name, title, corner, "\n".join(body), cells=cells, levels=levels)


def read_columns(path, names):
    data = read_wrdata(path)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def codes_per_cycle(time, columns, vdd, sample_times):
    """FINE at each of SAMPLE_TIMES, from the DAC lines."""
    codes = []
    for instant in sample_times:
        levels = [np.interp(instant, time, columns[port]) for port in CODE_PORTS]
        codes.append(cosim.fine_from_levels(levels, vdd))
    return np.array(codes)


def check_release(time, columns, vdd, slow):
    """The divider must be released on the first slow REF edge, or the schedule and the logic disagree."""
    rise = measure.crossings(time, columns["div_run"], vdd / 2)
    if rise.size == 0 or not slow[0] < rise[0] < slow[0] + T_REF / 4:
        found = f"{rise[0]:.4g} s" if rise.size else "never"
        raise SimulationError(f"div_run rose {found}, expected just after {slow[0]:.4g} s")
    return float(rise[0])


_slots = {}
_slots_lock = threading.Lock()


def run_slots():
    """The loop bench's long runs share two ngspice processes for each worker, and never fewer than
    four: the settling run and the three locked runs are side by side whatever the worker count."""
    with _slots_lock:
        count = max(4, 2 * workers())
        if count not in _slots:
            _slots[count] = threading.BoundedSemaphore(count)
        return _slots[count]


def run_timed(deck):
    """Run a deck once a slot is free, with a line on stderr as it starts and ends; wall seconds and
    its CPU seconds."""
    deck = Path(deck)
    with run_slots():
        print(f"{deck.parent.name}: {deck.name} started", file=sys.stderr, flush=True)
        wall = clock.time()
        try:
            _, cpu = run_ngspice_timed(deck)
        except SimulationError:
            print(f"{deck.parent.name}: {deck.name} failed after {(clock.time() - wall) / 60:.1f} minutes",
                  file=sys.stderr, flush=True)
            raise
    wall = clock.time() - wall
    print(f"{deck.parent.name}: {deck.name} ended after {wall / 60:.1f} minutes", file=sys.stderr, flush=True)
    return wall, cpu


@dataclass
class LoopStart:
    """What both runs start from: the band in use, its FINE preset and the target in seconds."""

    band: int
    fine: int
    ratio: int
    n_ref: int
    t_target_s: float
    tdc_lsb_s: float = 0.0

    def presets(self):
        return {"band": self.band, "fine": self.fine, "ratio": self.ratio - 14, "n_ref": self.n_ref,
                "release": RELEASE}


def settle_run(folder, corner, start, band_freq_hz, error_s, cycles, cells):
    """The settling run: DIV starts ERROR_S late against REF plus the target.

    Returns the phase errors and FINE of every reference cycle from the first reading the logic
    acts on, the index of that reading among the DIV edges, and the run's cost.
    """
    folder = Path(folder)
    fast, slow = ref_schedule(cycles + 2)
    params = {
        "band_f0": band_freq_hz[0],
        "band_f1": band_freq_hz[1],
        "band_f2": band_freq_hz[2],
        "ratio": start.ratio,
        "f_ref": F_REF,
        "t_first_div": slow[0] + start.t_target_s + error_s,
        "t_reset": RESET_RELEASE,
        "tstop": slow[-1] + T_REF / 2,
    }
    stalled = 0.0
    for index, step in enumerate(SETTLE_MAX_STEPS):
        params["tmax"] = step
        deck = write_run(folder, "settle", "ishlock settling run", corner, SETTLE_TEMPLATE, params, fast, slow,
                         start.presets(), cells, ["tdc.sp"])
        try:
            seconds, cpu = run_timed(deck)
            break
        except SimulationError as error:
            stalled += getattr(error, "cpu_seconds", 0.0)
            if "timestep too small" not in str(error).lower() or index == len(SETTLE_MAX_STEPS) - 1:
                raise
            log = deck.with_suffix(".log")
            if log.is_file():
                log.rename(folder / f"settle-stalled{index}.log")
            print(f"settle: retried at a {SETTLE_MAX_STEPS[index + 1] * 1e12:g} ps largest step", file=sys.stderr,
                  flush=True)
    cpu += stalled
    time, columns = read_columns(folder / "settle.dat", SETTLE_PROBES)
    check_release(time, columns, corner.vdd, slow)
    record = phase_record(time, columns, corner.vdd, start.t_target_s, seconds, cpu)
    record.update(tdc_windows(time, columns, corner.vdd))
    return record


def tdc_windows(time, columns, vdd):
    """Pin skew of every window that REF opened and DIV closed after the PFD was armed, with the
    stages the TDC counted in it, read as the logic reads them on REF's falling edges."""
    half = vdd / 2
    ref = measure.crossings(time, columns["refb"], half)
    falling = measure.crossings(time, columns["refb"], half, rising=False)
    armed = measure.crossings(time, columns["tdc_en"], half)
    if armed.size == 0:
        raise SimulationError("tdc_en never rose")
    div = measure.crossings(time, columns["div"], half)
    div = div[div > armed[0]]

    def reading(at):
        bits = [int(np.interp(at, time, columns[port]) > half) for port in TDC_PORTS]
        return tdc_decode.position(bits[:tdc_decode.STAGES], bits[tdc_decode.STAGES:])

    windows, stages = [], []
    for edge in div:
        opened = ref[(ref < edge) & (ref > edge - T_REF / 2)]
        if opened.size == 0:
            continue
        before = falling[falling < opened[-1]]
        after = falling[falling > edge]
        if before.size == 0 or after.size == 0 or before[-1] < armed[0]:
            continue
        if np.interp(after[0], time, columns["busy"]) > half:
            continue
        windows.append(edge - opened[-1])
        stages.append(tdc_decode.stage_count(reading(before[-1]), reading(after[0])))
    return {"window_s": np.array(windows), "window_stages": np.array(stages)}


def phase_record(time, columns, vdd, t_target_s, seconds, cpu):
    """Phase errors and FINE per cycle from the first reading that the logic acts on.

    The PFD is armed half a period after the divider's release; the first DIV edge after that
    closes the baseline window, and the next one the first window the filter acts on.
    """
    half = vdd / 2
    ref = measure.crossings(time, columns["refb"], half)
    div = measure.crossings(time, columns["div"], half)
    armed = measure.crossings(time, columns["tdc_en"], half)
    if armed.size == 0:
        raise SimulationError("tdc_en never rose")
    div = div[div > armed[0]]
    if div.size < 3:
        raise SimulationError(f"{div.size} DIV edges after the PFD was armed")
    acting = div[1:]
    errors = measure.phase_errors(ref, acting, t_target_s)
    # FINE that each reading leaves, sampled half a period after the next REF edge
    samples = []
    for edge in acting:
        after = ref[ref > edge]
        if after.size == 0 or after[0] + T_REF / 2 > time[-1]:
            break
        samples.append(after[0] + T_REF / 2)
    fine = codes_per_cycle(time, columns, vdd, samples)
    return {"phase_error_s": errors, "fine": fine, "seconds": seconds, "cpu_seconds": cpu}


LEVELS = ["phases.sp", "dco.sp", "divider.sp", "tdc.sp", "ishlock.sp"]


# A run that stalls with "timestep too small" is run again with a shorter largest step and then at
# tighter charge tolerances. At ff_cold the whole IP stalls at 5 ps and 4 ps as an iterate turns NaN
# at a fast edge; at 3 ps the alignment deck runs at 16 CPU-seconds a nanosecond, against 22 at
# 2.5 ps, 29 at 5 ps with chgtol=1e-15 and 35 at chgtol=5e-16.
# The whole IP runs on the Sparse solver: KLU reported a singular matrix in the divider's counter
# at ff_cold.
CYCLES_SETTINGS = ((5e-12, ""), (3e-12, ""), (2.5e-12, ""), (5e-12, ".option chgtol=5e-16"),
                   (5e-12, ".option chgtol=1e-16"))
RETRY_ON = ("timestep too small", "singular matrix")
AWAKE = True


def package_ramp(cscale):
    """The supply ramp of the whole-IP deck, one period of its package's resonance."""
    text = CYCLES_TEMPLATE.read_text()
    values = {}
    for name in ("lpackage", "cdecouple"):
        found = re.search(rf"\b{name}=([0-9.eE+-]+)([pnf]?)\s", text)
        if not found:
            raise SimulationError(f"{CYCLES_TEMPLATE.name} sets no {name}")
        values[name] = float(found.group(1)) * {"": 1, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found.group(2)]
    return 2 * np.pi * np.sqrt(values["lpackage"] * values["cdecouple"] * cscale)


def cycles_run(folder, name, corner, start, slow_cycles, shifts, cells, settings=None):
    """One run of the whole IP; with SETTINGS (largest step, options) None the ladder starts at its first.

    The logic leaves reset once the supply has ramped, and REF's fast edges follow."""
    folder = Path(folder)
    ramp = package_ramp(corner.cscale)
    fast, slow = ref_schedule(slow_cycles, shifts, ramp + FIRST_EDGE)
    # a run that starts where an earlier run of the bench had to retry goes on down the ladder from there
    ladder = list(CYCLES_SETTINGS if settings is None else CYCLES_SETTINGS[CYCLES_SETTINGS.index(settings):])
    presets = {**start.presets(), "awake": int(AWAKE)}
    stalled = 0.0
    for step, extra in ladder:
        params = {"t_reset": ramp + RESET_RELEASE, "tstop": slow[-1] + T_REF / 2 + 200e-12, "tmax": step}
        deck = write_run(folder, name, f"ishlock {name} on transistors", corner, CYCLES_TEMPLATE, params, fast,
                         slow, presets, cells, LEVELS, extra)
        try:
            seconds, cpu = run_timed(deck)
            break
        except SimulationError as error:
            stalled += getattr(error, "cpu_seconds", 0.0)
            index = ladder.index((step, extra))
            if not any(cause in str(error).lower() for cause in RETRY_ON) or index == len(ladder) - 1:
                raise
            # the stalled run's log is kept beside the retry's
            log = deck.with_suffix(".log")
            if log.is_file():
                log.rename(folder / f"{name}-stalled{index}.log")
            following = ladder[index + 1]
            print(f"{name}: retried at a {following[0] * 1e12:g} ps step {following[1]}", file=sys.stderr,
                  flush=True)
    cpu += stalled
    time, columns = read_columns(folder / "cycles.dat", CYCLES_PROBES)
    check_release(time, columns, corner.vdd, slow)
    return fast, slow, time, columns, seconds, cpu, (step, extra)


# The first alignment run stands alone where it read enough windows, its baseline window lay within a
# TDC LSB of the held skew, so the TDC was read near the skew it holds, and its first acting window
# within half the locked runs' start limit of the baseline one. The locked runs start as it did, with
# REF moved by the baseline window's residue, and their start is judged on those two windows. A FINE
# that the running ring's few nanoseconds suggest is no test: at tt they read 3.9962 GHz at FINE 271
# and 3.9959 GHz at 274, while the package supply still rings.
PLACED_TOLERANCE_S = 10e-12
DRIFT_TOLERANCE_S = 2.5e-12
RECORDED_STARTS = ROOT / "tests" / "cases"


def alignment_holds(start_offsets_s, windows, least):
    """Whether the first alignment run needs no second: LEAST windows or more, the baseline window's DIV -
    REF less the held skew (START_OFFSETS_S[0]) within PLACED_TOLERANCE_S, and every later start window
    within DRIFT_TOLERANCE_S of it."""
    offsets = np.asarray(start_offsets_s, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise SimulationError(f"start windows {start_offsets_s} must be two or more finite skews")
    return bool(windows >= least and abs(offsets[0]) <= PLACED_TOLERANCE_S
                and np.max(np.abs(offsets - offsets[0])) <= DRIFT_TOLERANCE_S)


@dataclass
class RecordedStart:
    """Where a recorded loop run at this corner started in lock: its band, and the FINE, shift of REF,
    ring's advance before PH_EN rose and whole-IP step with which its locked runs started at the held
    skew. The bench starts from it and measures everything again."""

    corner: str
    band: int
    fine: int
    shift_s: float
    advance_s: float
    settings: tuple
    source: str

    @classmethod
    def read(cls, corner_name, folder=None):
        """The recorded start of CORNER_NAME, None where no run at that corner was recorded; a file that
        is there but garbled raises."""
        path = Path(folder or RECORDED_STARTS) / f"loop_start_{corner_name}.json"
        if not path.exists():
            return None
        return cls.from_mapping(read_json(path), corner_name, path)

    @classmethod
    def from_mapping(cls, data, corner_name, path):
        """The recorded start that the mapping DATA, read from PATH, holds for CORNER_NAME."""
        if not all(isinstance(data.get(key), int) and not isinstance(data.get(key), bool) for key in ("band", "fine")):
            raise SimulationError(f"{path}: band and FINE must be whole codes")
        try:
            start = cls(corner=str(data["corner"]), band=data["band"], fine=data["fine"],
                        shift_s=float(data["shift_s"]), advance_s=float(data["advance_s"]),
                        settings=(float(data["tmax_s"]), str(data["options"])), source=str(data["source"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: not a recorded loop start ({error!r})") from error
        if start.corner != corner_name:
            raise SimulationError(f"{path} records corner {start.corner}, not {corner_name}")
        if not 0 <= start.band <= 31 or not 0 <= start.fine <= 511:
            raise SimulationError(f"{path}: band {start.band} or FINE {start.fine} outside the DCO's codes")
        if not abs(start.shift_s) < T_REF * 3 / 8 or not abs(start.advance_s) < T_REF / 8:
            raise SimulationError(f"{path}: shift {start.shift_s:g} s or advance {start.advance_s:g} s out of range")
        if start.settings not in CYCLES_SETTINGS:
            raise SimulationError(f"{path}: step {start.settings} is not one of the whole IP's settings")
        return start


def slow_edges(time, columns, vdd, slow):
    """The buffered REF edge at the TDC's pin that follows each slow edge of the source."""
    ref = measure.crossings(time, columns["refb"], vdd / 2)
    edges = []
    for edge in slow:
        after = ref[(ref >= edge) & (ref < edge + T_REF / 4)]
        if after.size == 0:
            break
        edges.append(after[0])
    return np.array(edges)


def ring_frequencies(time, columns, vdd, settle=0.5e-9):
    """The DCO's frequency at the preset codes with the phases gated and running: from the divider
    clock's rising edges from SETTLE after the divider's release until PH_EN rises, and from SETTLE
    after PH_EN rose until the logic first moves FINE.

    The ring runs slow while the supply ramps and the bias settles, so the gated ring is taken
    from the release, nearly 3 ns after the ramp, as it runs in the cycle before PH_EN rises.
    """
    half = vdd / 2
    enabled = measure.crossings(time, columns["ph_en"], half)
    released = measure.crossings(time, columns["div_run"], half)
    if enabled.size == 0:
        raise SimulationError("ph_en never rose, so the ring was not measured with its load")
    if released.size == 0:
        raise SimulationError("div_run never rose")
    moved = [time[-1]]
    for port in CODE_PORTS:
        for rising in (True, False):
            changes = measure.crossings(time, columns[port], half, rising)
            moved += list(changes[changes > enabled[0]])
    edges = measure.crossings(time, columns["divclk"], half)
    gated = edges[(edges > released[0] + settle) & (edges < enabled[0])]
    running = edges[(edges > enabled[0] + settle) & (edges < min(moved))]
    if gated.size < 4 or running.size < 4:
        raise SimulationError(f"{gated.size} and {running.size} divider clock edges at the preset codes before and "
                              "after ph_en rose")
    return (float((gated.size - 1) / (gated[-1] - gated[0])),
            float((running.size - 1) / (running[-1] - running[0])))


def fine_for(band_freq_hz, fine, measured_hz, target_hz):
    """FINE that moves the ring from MEASURED_HZ at FINE to TARGET_HZ, with the band's slope there."""
    c2, c1, _ = np.polyfit([0.0, 256.0, 511.0], np.asarray(band_freq_hz, dtype=float), 2)
    slope = 2 * c2 * fine + c1
    if not slope > 0:
        raise SimulationError("the band's frequency does not rise with FINE")
    code = int(round(fine + (target_hz - measured_hz) / slope))
    if not 0 <= code <= 511:
        raise SimulationError(f"FINE {code} needed to reach {target_hz / 1e9:.4g} GHz lies outside the DAC")
    return code


def alignment_shift(time, columns, vdd, slow, held_s):
    """How far REF must move from its second slow edge on, so that the DIV edge of the first window
    (the first after the PFD is armed, half a period after the release) falls at the held skew.

    The skew is taken at the TDC's pins, from the buffered REF edge that follows the second slow
    edge of the source, because the reference path delays every edge by 45 to 65 ps. The divider
    gives one DIV edge a few DCO cycles after its release, before the PFD is armed.
    """
    div = measure.crossings(time, columns["div"], vdd / 2)
    div = div[div > slow[0] + T_REF / 2]
    if div.size == 0:
        raise SimulationError("no DIV edge after the PFD was armed")
    ref = measure.crossings(time, columns["refb"], vdd / 2)
    ref = ref[(ref >= slow[1]) & (ref < slow[1] + T_REF / 4)]
    if ref.size == 0:
        raise SimulationError("no buffered REF edge follows the second slow edge")
    shift = div[0] - ref[0] - held_s
    if abs(shift) > T_REF * 3 / 8:
        raise SimulationError(f"first DIV edge {div[0]:.4g} s is {shift:.3g} s from its REF edge and held skew")
    return float(shift)


def unloaded_advance(gated_hz, running_hz):
    """How much earlier DIV comes after the reference cycle that the ring runs before PH_EN rises.

    The sequencer raises PH_EN one cycle after the baseline window, and until then the ring runs
    at its gated frequency, so the cycle before the rise gains T_REF (1 - f_running / f_gated).
    """
    if not gated_hz > 0 or not running_hz > 0:
        raise SimulationError("ring frequencies must be positive")
    return float(T_REF * (1 - running_hz / gated_hz))


def tdc_reading(time, columns, vdd, at):
    """The TDC's cumulative position at AT, decoded from its state and count as the logic does."""
    bits = [int(np.interp(at, time, columns[port]) > vdd / 2) for port in TDC_PORTS]
    return tdc_decode.position(bits[:tdc_decode.STAGES], bits[tdc_decode.STAGES:])


def check_tdc_start(time, columns, vdd):
    """The start the logic's stored state assumes: TDC_RESET pulsed and released before the PFD is
    armed (TDC_EN rises on a falling REF edge), and the gated ring read in its reset state
    (position 0) on the last falling REF edge before the first window opens. Returns the opening."""
    half = vdd / 2
    reset_fall = measure.crossings(time, columns["tdc_reset"], half, rising=False)
    enabled = measure.crossings(time, columns["tdc_en"], half)
    if measure.crossings(time, columns["tdc_reset"], half).size == 0 or reset_fall.size == 0:
        raise SimulationError("tdc_reset was not pulsed")
    if enabled.size == 0:
        raise SimulationError("tdc_en never rose")
    ref = measure.crossings(time, columns["refb"], half)
    falling = measure.crossings(time, columns["refb"], half, rising=False)
    if not reset_fall[-1] < enabled[0]:
        raise SimulationError("the PFD was armed before TDC_RESET fell")
    div = measure.crossings(time, columns["div"], half)
    div = div[div > enabled[0]]
    ref = ref[ref > enabled[0]]
    if div.size == 0 or ref.size == 0:
        raise SimulationError("no window after the PFD was armed")
    opening = min(div[0], ref[0])
    read = falling[(falling > reset_fall[-1]) & (falling < opening)]
    position = tdc_reading(time, columns, vdd, read[-1])
    if position != 0:
        raise SimulationError(f"the TDC read position {position} before its first window, not its reset state")
    return float(opening)
