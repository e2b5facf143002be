"""Benches of the gated ring TDC."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import tdc_decode
from benches.common import Corner, SimulationError, read_measures, run_ngspice, write_deck

REF_PERIOD = 4e-9
EDGE = 15e-12
FIRST_REF = 3e-9
RESET_RELEASE = 0.7e-9
ENABLE_AT = 1.5e-9
MAX_STEP = 1e-12
DIV_HIGH = 1e-9

STATE = [f"s{i}" for i in range(7)]
COUNT_A = [f"ca{k}" for k in range(6)]
COUNT_B = [f"cb{k}" for k in range(6)]
OUTPUTS = STATE + COUNT_A + COUNT_B + ["sign", "busy"]
PROBES = ["ref", "div", *OUTPUTS, "xtdc.r0", "xtdc.xring.run_p"]

LEAF_CELLS = ["toggle_flop", "cycle_counter", "gated_ring", "pfd_window"]
KIT_CELLS = [
    "BUFx2_ASAP7_75t_R",
    "INVx1_ASAP7_75t_R",
    "INVx2_ASAP7_75t_R",
    "DFFASRHQNx1_ASAP7_75t_R",
    "HB1xp67_ASAP7_75t_R",
    "NOR2xp33_ASAP7_75t_R",
    "NOR3xp33_ASAP7_75t_R",
    "NOR4xp25_ASAP7_75t_R",
    "NAND2xp5_ASAP7_75t_R",
    "XOR2xp5_ASAP7_75t_R",
    "XNOR2xp5_ASAP7_75t_R",
]


def tdc_cells():
    """Leaf and kit cells that a TDC deck needs."""
    return LEAF_CELLS + KIT_CELLS


@dataclass
class Cycle:
    """One reference cycle: DIV's edge relative to REF's (None: no DIV edge), trim mode, reset after sampling."""

    window: float | None = None
    trim: bool = False
    reset_after: bool = False


def ref_rise(k):
    return FIRST_REF + k * REF_PERIOD


def ref_fall(k):
    return ref_rise(k) + REF_PERIOD / 2


def pwl(initial, changes):
    """A PWL source text with EDGE-long ramps at each (time, level) change."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if value == level:
            continue
        if time - EDGE <= points[-1][0]:
            raise ValueError(f"edges at {time:.4g} s overlap")
        points.append((time - EDGE, level))
        points.append((time, value))
        level = value
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def driver(name, node, source, cell="INVx1_ASAP7_75t_R", last="INVx2_ASAP7_75t_R"):
    """A logic-level source through two kit cells on the bench supply."""
    return (
        f"v{name} {name}_src 0 {source}\n"
        f"xd{name}a 0 vbench {name}_src {name}_mid {cell}\n"
        f"xd{name}b 0 vbench {name}_mid {node} {last}"
    )


def clock_driver(name, node, source):
    """REF and DIV both come through two kit buffers, so their pin skew follows the source skew."""
    return driver(name, node, source, "BUFx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")


def schedule(cycles, vdd):
    """Sources and the stop time for a list of cycles."""
    high = f"{vdd:g}"
    count = len(cycles)
    div, enable, trim, reset = [], [], [], [(RESET_RELEASE, 0)]
    trimming = False
    for k, cycle in enumerate(cycles):
        start = ref_rise(k)
        if cycle.trim != trimming:
            trim.append((ref_fall(k - 1) + 0.4e-9, high if cycle.trim else 0))
            trimming = cycle.trim
        if cycle.window is not None:
            edge = start + cycle.window
            div += [(edge, high), (edge + DIV_HIGH, 0)]
        if cycle.reset_after:
            reset += [(ref_fall(k) + 0.3e-9, high), (ref_fall(k) + 1.1e-9, 0)]
    enable.append((ENABLE_AT, high))
    stop = ref_fall(count - 1) + 0.2e-9
    text = "\n".join([
        clock_driver("ref", "ref", f"pulse({high} 0 {ref_fall(-1) - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
                                   f"{REF_PERIOD / 2 - EDGE:.6g} {REF_PERIOD:g})"),
        clock_driver("div", "div", pwl(0, div)),
        driver("en", "tdc_en", pwl(0, enable)),
        driver("trim", "tdc_trim", pwl(0, trim)),
        driver("reset", "tdc_reset", pwl(high, reset)),
    ])
    return text, stop


def tdc_body(cycles, corner, power_from=0):
    sources, stop = schedule(cycles, corner.vdd)
    loads = "\n".join(f"xl{name} 0 vbench {name} {name}_load INVx1_ASAP7_75t_R" for name in OUTPUTS)
    probes = " ".join(f"v({name})" for name in PROBES)
    measure_from, measure_to = ref_rise(power_from), min(ref_rise(len(cycles)), stop)
    # the control block ends with quit, or batch mode would simulate the deck a second time
    return f"""
vdd vdd 0 pwl(0 0 300p {{vdd}})
vbench vbench 0 pwl(0 0 300p {{vdd}})
{sources}
cref ref 0 {{1f*wire*cscale}}
cdiv div 0 {{1f*wire*cscale}}
xtdc vdd 0 ref div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 sign busy tdc
{loads}
.option method=trap
.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g} uic
.meas tran supply_current avg i(vdd) from={measure_from:.6g} to={measure_to:.6g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {probes}
quit 0
.endc
"""


@dataclass
class Run:
    """A finished TDC run: its waveform columns and the supply current."""

    time: np.ndarray
    columns: dict
    vdd: float
    supply_current: float

    def signal(self, name):
        if name not in self.columns:
            raise SimulationError(f"waveform has no column {name}")
        return self.columns[name]


def simulate(cycles, corner, folder, power_from=0):
    folder = Path(folder)
    deck = write_deck(folder, "tdc", "gated ring TDC bench", corner, tdc_body(cycles, corner, power_from),
                      cells=tdc_cells(), levels=["tdc.sp"])
    log = run_ngspice(deck)
    current = read_measures(log, ["supply_current"])["supply_current"]
    return waveform_run(folder / "wave.txt", corner.vdd, current)


def waveform_run(path, vdd, current):
    """Columns of a single-scale wrdata table with a header line, keyed by probe name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as table:
        header = table.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    expected = ["time"] + [f"v({probe})" for probe in PROBES]
    if header != expected or data.shape[1] != len(expected):
        raise SimulationError(f"waveform {path} has columns {header[:4]}... , not the bench's probes")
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
    ca: tuple
    cb: tuple
    sign: int
    busy: int

    @property
    def position(self):
        return tdc_decode.position(self.state, self.ca, self.cb)


def readings(run, instants):
    """Outputs at each instant, as the logic samples them."""
    half = run.vdd / 2
    bits = {name: bits_at(run.time, run.signal(name), instants, half) for name in OUTPUTS}
    found = []
    for i in range(len(instants)):
        found.append(Reading(
            tuple(bits[name][i] for name in STATE),
            tuple(bits[name][i] for name in COUNT_A),
            tuple(bits[name][i] for name in COUNT_B),
            bits["sign"][i],
            bits["busy"][i],
        ))
    return found


def ref_edges(run):
    """REF's rising and falling edges at the TDC pin."""
    half = run.vdd / 2
    ref = run.signal("ref")
    return crossings(run.time, ref, half, True), crossings(run.time, ref, half, False)


def div_edges(run):
    return crossings(run.time, run.signal("div"), run.vdd / 2, True)


def closed_readings(run, falls):
    """Readings at REF falling edges; every one must see the window closed."""
    found = readings(run, falls)
    for instant, reading in zip(falls, found):
        if reading.busy:
            raise SimulationError(f"window still open at the sample at {instant * 1e9:.3f} ns")
    return found


def sweep_steps(counts):
    """Largest step between neighbouring sweep points (in LSB) and whether the counts never fall."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2:
        raise ValueError("a sweep needs two or more points")
    steps = np.diff(counts)
    return float(np.max(np.abs(steps))), bool(np.all(steps >= 0))


def shaping_error(counts, windows, lsb, offset=0.0):
    """Largest distance, in LSB, between the running sums of counts and of (window + offset) / lsb."""
    counts = np.asarray(counts, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if counts.shape != windows.shape or counts.size == 0:
        raise ValueError("counts and windows must be equal, non-empty lists")
    if not lsb > 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    error = np.cumsum(counts) - np.cumsum(windows + offset) / lsb
    return float(np.max(np.abs(error)))


def minimum_window(skews, peaks, level):
    """Smallest skew from which every larger skew drives the ring's gate past LEVEL."""
    skews = np.asarray(skews, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if skews.shape != peaks.shape or skews.size == 0:
        raise ValueError("skews and peaks must be equal, non-empty lists")
    order = np.argsort(skews)
    skews, passed = skews[order], peaks[order] > level
    if not passed[-1]:
        raise ValueError("no skew opened the window")
    first = len(passed) - np.argmin(passed[::-1]) if not passed.all() else 0
    return float(skews[first])


TRIM_WINDOWS = 8
TRIM_RUNS = 2
LOCK_WINDOW = 100e-12
LOCATE_WINDOW = 400e-12
SHAPING_WINDOWS = 12
SWEEP_HALF_SPAN = 8
SWEEP_STEP = 1e-12
COUNTED_RISE = 15


def cycle_edges(run, count):
    """REF and DIV pin edges and the ring gate's open time for each cycle with a DIV edge."""
    half = run.vdd / 2
    rises, falls = ref_edges(run)
    gate = run.signal("xtdc.xring.run_p")
    opens = crossings(run.time, gate, half, True)
    shuts = crossings(run.time, gate, half, False)
    divs = div_edges(run)
    found = []
    for k in range(count):
        ref_pin = rises[(rises > ref_rise(k) - 0.2e-9) & (rises < ref_rise(k) + 0.5e-9)]
        div_pin = divs[(divs > ref_rise(k) - 1e-9) & (divs < ref_rise(k) + 1.9e-9)]
        if len(ref_pin) != 1 or len(div_pin) != 1:
            raise SimulationError(f"cycle {k} has {len(ref_pin)} REF and {len(div_pin)} DIV edges")
        first = min(ref_pin[0], div_pin[0])
        opened = opens[(opens > first) & (opens < first + 0.5e-9)]
        closed = shuts[(shuts > first) & (shuts < first + 2e-9)]
        gate_time = float(closed[0] - opened[0]) if len(opened) and len(closed) else 0.0
        found.append((float(ref_pin[0]), float(div_pin[0]), gate_time))
    return found


def positions_at_falls(run, falls):
    return [reading.position for reading in closed_readings(run, falls)]


def baseline_checked(run):
    """Sample instants after the reset; the first one must read the reset state."""
    _, falls = ref_edges(run)
    first = readings(run, falls[:1])[0]
    if first.position != 0 or first.busy:
        raise SimulationError(f"reading after reset is {first}, not the reset state")
    return falls


def trim_counts(run):
    """Stage counts of the trim windows (each one REF period) and the REF period at the pin."""
    falls = baseline_checked(run)
    rises, _ = ref_edges(run)
    taken = [falls[0]] + [falls[k + 1] for k in range(1, len(falls) - 1, 2)]
    counts = tdc_decode.stage_counts(positions_at_falls(run, taken))
    return counts, float(np.mean(np.diff(rises[1:])))


def locate_counted_edges(run):
    """Pin skews that park the ring on s0's second rising edge, from the reset-started locate window."""
    half = run.vdd / 2
    ref_pin, div_pin, _ = cycle_edges(run, 1)[0]
    r0 = run.signal("xtdc.r0")
    gate = run.signal("xtdc.xring.run_p")
    rising = crossings(run.time, r0, half, True)
    rising = rising[rising > ref_pin]
    shut = crossings(run.time, gate, half, False)
    shut = shut[shut > div_pin][0]
    if len(rising) < 2:
        raise SimulationError("the locate window did not reach s0's second rising edge")
    stop_latency = shut - div_pin
    return float(rising[1] - stop_latency - ref_pin)


def shaping_result(run, lsb):
    """Noise shaping over the windows after the locate cycle, and the gate's mean offset from the pin skew."""
    falls = baseline_checked(run)
    edges = cycle_edges(run, SHAPING_WINDOWS + 1)[1:]
    skews = np.array([div - ref for ref, div, _ in edges])
    gates = np.array([gate for _, _, gate in edges])
    positions = positions_at_falls(run, falls[1:SHAPING_WINDOWS + 2])
    counts = tdc_decode.stage_counts(positions)
    offset = float(np.mean(gates - skews))
    return {
        "counts": counts,
        "skews_ps": (skews * 1e12).tolist(),
        "window_offset_ps": offset * 1e12,
        "shaping_error_lsb": shaping_error(counts, skews, lsb, offset),
        "shaping_error_raw_lsb": shaping_error(counts, skews, lsb),
    }


def sweep_points(run):
    """Pin skew and decoded count of each reset-started sweep window."""
    falls = baseline_checked(run)
    count = len(falls) - 1
    edges = cycle_edges(run, count)
    positions = positions_at_falls(run, falls[1:])
    return [(div - ref, position) for (ref, div, _), position in zip(edges, positions)]


def pfd_body(skews, corner):
    """The PFD and the ring it gates, with REF and DIV skews stepped once per 1 ns cycle."""
    high = f"{corner.vdd:g}"
    period = 1e-9
    start = 1e-9
    div = []
    for k, skew in enumerate(skews):
        edge = start + k * period + skew
        div += [(edge, high), (edge + 0.4e-9, 0)]
    stop = start + len(skews) * period
    return f"""
vdd vdd 0 pwl(0 0 300p {{vdd}})
vbench vbench 0 pwl(0 0 300p {{vdd}})
{clock_driver("ref", "ref", f"pulse(0 {high} {start - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6g} {period:g})")}
{clock_driver("div", "div", pwl(0, div))}
{driver("reset", "rst", pwl(high, [(0.5e-9, 0)]))}
cref ref 0 {{1f*wire*cscale}}
cdiv div 0 {{1f*wire*cscale}}
xpfd ref div vdd 0 rst win win_n sign busy vdd 0 pfd_window
xring win win_n rst r0 r1 r2 r3 r4 r5 r6 tick_p tick_n vdd 0 gated_ring
.option method=trap
.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd.txt v(ref) v(div) v(xring.run_p)
quit 0
.endc
"""


def pfd_minimum_window(corner, folder, skews):
    folder = Path(folder)
    deck = write_deck(folder, "pfd", "PFD minimum window bench", corner, pfd_body(skews, corner),
                      cells=tdc_cells())
    run_ngspice(deck)
    data = np.loadtxt(folder / "pfd.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 4:
        raise SimulationError("PFD waveform has the wrong columns")
    time, ref, div, gate = data.T
    half = corner.vdd / 2
    rises = crossings(time, ref, half, True)
    divs = crossings(time, div, half, True)
    peaks, measured = [], []
    for rise in rises[: len(skews)]:
        div_edge = divs[np.argmin(np.abs(divs - rise))]
        inside = (time > rise) & (time < rise + 0.8e-9)
        peaks.append(float(gate[inside].max()))
        measured.append(float(div_edge - rise))
    return minimum_window(measured, peaks, half), measured, peaks


def _parallel(jobs, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def measure_trim(corner=None, folder=".", workers=2):
    """lsb_ps, n_ref and the largest ring-cycle count in one REF period, from eight trim windows."""
    corner = corner or Corner.from_env()
    folder = Path(folder)
    windows = TRIM_WINDOWS // TRIM_RUNS
    cycles = [Cycle(window=LOCK_WINDOW, trim=True) for _ in range(2 * windows)]
    jobs = {f"trim{i}": (lambda i=i: simulate(cycles, corner, folder / f"trim{i}")) for i in range(TRIM_RUNS)}
    runs = _parallel(jobs, workers)
    counts, periods = [], []
    for name in sorted(runs):
        found, period = trim_counts(runs[name])
        counts += found
        periods.append(period)
    if len(counts) != TRIM_WINDOWS:
        raise SimulationError(f"{len(counts)} trim windows read, {TRIM_WINDOWS} expected")
    n_ref = float(np.mean(counts))
    return {
        "trim_counts": counts,
        "n_ref": n_ref,
        "lsb_ps": float(np.mean(periods)) / n_ref * 1e12,
        "max_ring_cycles": max(counts) / tdc_decode.PHASES,
    }


def measure_tdc(corner=None, folder=".", workers=2):
    """Every TDC figure at one corner: trim, window sweep, noise shaping, power and the PFD's minimum window."""
    corner = corner or Corner.from_env()
    folder = Path(folder)
    shaping_cycles = [Cycle(window=LOCATE_WINDOW, reset_after=True)]
    shaping_cycles += [Cycle(window=LOCK_WINDOW) for _ in range(SHAPING_WINDOWS)]
    first = _parallel({
        "trim": lambda: measure_trim(corner, folder, workers=max(1, workers - 1)),
        "shaping": lambda: simulate(shaping_cycles, corner, folder / "shaping", power_from=1),
    }, workers)
    trim, shaping_run = first["trim"], first["shaping"]
    lsb = trim["lsb_ps"] * 1e-12

    centre = locate_counted_edges(shaping_run)
    delay = shaping_source_offset(shaping_run)
    windows = [centre + (i - SWEEP_HALF_SPAN) * SWEEP_STEP + delay for i in range(2 * SWEEP_HALF_SPAN + 1)]
    halves = [windows[0::2], windows[1::2]]
    jobs = {f"sweep{i}": (lambda part=part, i=i: simulate(
        [Cycle(window=w, reset_after=True) for w in part], corner, folder / f"sweep{i}")) for i, part in enumerate(halves)}
    skews = [i * 6e-12 for i in range(17)]
    jobs["pfd"] = lambda: pfd_minimum_window(corner, folder / "pfd", skews)
    second = _parallel(jobs, workers)

    points = sorted(p for name in ("sweep0", "sweep1") for p in sweep_points(second[name]))
    sweep_counts = [position for _, position in points]
    max_step, monotonic = sweep_steps(sweep_counts)
    shaping = shaping_result(shaping_run, lsb)
    minimum, _, _ = second["pfd"]
    result = dict(trim)
    result.update({
        "sweep_skews_ps": [skew * 1e12 for skew, _ in points],
        "sweep_counts": sweep_counts,
        "sweep_max_step_lsb": max_step,
        "sweep_monotonic": monotonic,
        "shaping_counts": shaping["counts"],
        "shaping_error_lsb": shaping["shaping_error_lsb"],
        "shaping_error_raw_lsb": shaping["shaping_error_raw_lsb"],
        "window_offset_ps": shaping["window_offset_ps"],
        "power_uw": -shaping_run.supply_current * corner.vdd * 1e6,
        "pfd_minimum_window_ps": minimum * 1e12,
    })
    return result


def shaping_source_offset(run):
    """DIV source time minus pin skew in the locate cycle, to turn pin skews into source windows."""
    ref_pin, div_pin, _ = cycle_edges(run, 1)[0]
    return LOCATE_WINDOW - (div_pin - ref_pin)
