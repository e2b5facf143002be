"""Phase path benches: the ring at a fixed bias driving spice/phases.sp and the lane loads, and the DCO with
its phases held and running."""

import argparse
import os
import re
import sys
import tempfile
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dco
from benches.common import (
    ROOT,
    Corner,
    SimulationError,
    background_priority,
    corner_named,
    cpu_minutes,
    junction_areas,
    read_wrdata,
    run_ngspice,
    run_ngspice_timed,
    workers,
    write_deck,
)
from benches.wake import BAND_NEAR_4GHZ

PHASE_CELLS = [
    "phase_buffer",
    "phase_avg",
    "dummy_load",
    "lane_input",
    "bit_buffer",
    "enable_inverter",
    "sync_flop",
]
RING_NODES = ["r0p", "r0n", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n"]
PHASES = [f"ph{k}" for k in range(8)]
LANES_PER_PHASE = 4


def crossings(time, wave, level, rising=True):
    """Times where WAVE crosses LEVEL in one direction, linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SimulationError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SimulationError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("time does not increase")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class RingBias:
    """Fixed operating point of the ring in place of the DCO's DAC and band bank."""

    def __init__(self, gate=0.29, band_cap="8f", header_fins=256, ring_netlist=None):
        self.gate = gate
        self.band_cap = band_cap
        self.header_fins = header_fins
        self.ring_netlist = ring_netlist


def ring_text(bias):
    """Four ring stages starved by one pMOS at a fixed gate voltage, with fixed band capacitors."""
    lines = []
    if bias.ring_netlist:
        lines.append(f".include {bias.ring_netlist}")
    lines += [
        f"VRG rgate 0 {bias.gate:g}",
        f"NHEAD vtop rgate vdd vdd pmos_rvt nfin={bias.header_fins} l=40n {junction_areas(bias.header_fins)}",
        "CTOP vtop 0 {50f*cscale}",
        "XR0 r3n r3p r0p r0n vtop 0 ring_stage",
        "XR1 r0p r0n r1p r1n vtop 0 ring_stage",
        "XR2 r1p r1n r2p r2n vtop 0 ring_stage",
        "XR3 r2p r2n r3p r3n vtop 0 ring_stage",
    ]
    for node in RING_NODES:
        lines.append(f"CB{node} {node} 0 {{{bias.band_cap}*cscale}}")
    return "\n".join(lines)


def load_text():
    """Four lane inputs and 2 fF of wire on each phase, and one lane input on the divider clock in place of the divider."""
    lines = []
    for k, phase in enumerate(PHASES):
        for lane in range(LANES_PER_PHASE):
            lines.append(f"XL{k}{lane} {phase} lane{k}{lane} vph 0 lane_input")
        lines.append(f"CW{phase} {phase} 0 {{2f*wire*cscale}}")
    lines.append("XLD divclk lanediv vph 0 lane_input")
    lines.append("CWdivclk divclk 0 {1f*wire*cscale}")
    return "\n".join(lines)


def phase_path_body(bias, stop, record, enable_at=None, max_step="1p", dco_enable_at=None):
    """Supplies, ring, phase path, loads and the transient; RECORD is a list of vectors for wrdata."""
    if dco_enable_at is None:
        dco_enable = "VDCOEN dco_en_src 0 PWL(0 0 20p {vdd})"
    else:
        dco_enable = f"VDCOEN dco_en_src 0 PWL(0 0 {dco_enable_at:g} 0 {dco_enable_at + 15e-12:g} {{vdd}})"
    if enable_at is None:
        enable = "VEN ph_en_src 0 PWL(0 0 20p {vdd})"
    else:
        enable = f"VEN ph_en_src 0 PWL(0 0 {enable_at:g} 0 {enable_at + 15e-12:g} {{vdd}})"
    vectors = " ".join(record)
    return f"""
VDD vdd 0 PWL(0 0 20p {{vdd}})
VPH vph 0 PWL(0 0 20p {{vdd}})
{enable}
{dco_enable}
XDRIVEPH ph_en_src ph_en vdd 0 bit_buffer
XDRIVEDCO dco_en_src dco_en vdd 0 bit_buffer
CWPH ph_en 0 {{1f*wire*cscale}}
CWDCO dco_en 0 {{1f*wire*cscale}}
{ring_text(bias)}
XP vph 0 ph_en dco_en r0p r0n r1p r1n r2p r2n r3p r3n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk phases
{load_text()}
.ic v(r0p)=0.3 v(r0n)=0
.option method=trap
.tran 1p {stop:g} 0 {max_step} uic
.control
run
rusage all
wrdata waves.txt {vectors}
.endc
"""


def write_phase_deck(folder, name, corner, bias, stop, record, seed=None, mismatch=0.0, **options):
    body = phase_path_body(bias, stop, record, **options)
    cells = list(PHASE_CELLS)
    if not bias.ring_netlist:
        cells.insert(0, "ring_stage")
    return write_deck(folder, name, "phase path", corner, body, cells=cells, levels=["phases.sp"],
                      seed=seed, mismatch=mismatch)


def waves(folder, names):
    """wrdata columns by vector name."""
    data = read_wrdata(Path(folder) / "waves.txt")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"waves.txt has {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


RUSAGE = {
    "steps": re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M),
    "seconds": re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M),
}


def step_cost(log_text):
    """Accepted steps and transient seconds from ngspice's rusage, and ms per step."""
    found = {}
    for key, pattern in RUSAGE.items():
        match = pattern.search(log_text)
        if not match:
            raise SimulationError(f"rusage line for {key} is missing")
        found[key] = float(match.group(1))
    if found["steps"] <= 0:
        raise SimulationError("no accepted time steps")
    found["ms_per_step"] = 1e3 * found["seconds"] / found["steps"]
    return found


def _subckt_bodies(paths):
    bodies = {}
    current = None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line[0] in "*+":
                continue
            low = line.lower()
            if low.startswith(".subckt"):
                current = line.split()[1].lower()
                bodies[current] = []
            elif low.startswith(".ends"):
                current = None
            elif current is not None and line[0].isalpha():
                bodies[current].append(line.split())
    return bodies


def count_elements(bodies, top_lines):
    """Elements by kind (transistors N/M, R, C, ...) of TOP_LINES with every subcircuit expanded."""
    memo = {}

    def expand(tokens_list, stack):
        total = Counter()
        for tokens in tokens_list:
            kind = tokens[0][0].upper()
            if kind != "X":
                total["transistor" if kind in "NM" else kind] += 1
                continue
            name = [t for t in tokens[1:] if "=" not in t][-1].lower()
            if name not in bodies:
                raise SimulationError(f"unknown subcircuit {name}")
            if name in stack:
                raise SimulationError(f"recursive subcircuit {name}")
            if name not in memo:
                memo[name] = expand(bodies[name], stack | {name})
            total += memo[name]
        return total

    return expand(top_lines, frozenset())


def deck_elements(deck):
    """Element counts of a written deck, following its .include lines."""
    deck = Path(deck)
    includes = re.findall(r"^\.include\s+(\S+)", deck.read_text(), re.M)
    paths = [p for p in includes if not p.endswith(".pm")]
    bodies = _subckt_bodies(paths + [str(deck)])
    top = []
    inside = False
    for line in re.sub(r"\n\+", " ", deck.read_text()).splitlines():
        low = line.strip().lower()
        if low.startswith((".subckt", ".control")):
            inside = True
        elif low.startswith((".ends", ".endc")):
            inside = False
        elif not inside and line.strip() and line.strip()[0].isalpha():
            top.append(line.split())
    return count_elements(bodies, top)


def buffer_delay(time, ring_difference, phase, level):
    """Mean time from each rising zero crossing of the ring's differential signal to the next PH rising crossing."""
    starts = crossings(time, ring_difference, 0.0)
    ends = crossings(time, phase, level)
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < 2:
        raise SimulationError("too few ring and phase edges for a delay")
    return float(np.mean(delays[:-1]))


def rise_time(time, wave, vdd, low=0.2, high=0.8):
    """Mean 20 to 80 % rise time of a rail-to-rail wave, pairing each low crossing with the next high one."""
    lows = crossings(time, wave, low * vdd)
    highs = crossings(time, wave, high * vdd)
    times = []
    for start in lows:
        later = highs[highs > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise SimulationError("no complete rising edge")
    return float(np.mean(times))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [START, STOP]; ngspice reports a source's current as negative when it delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise SimulationError("power window lies outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise SimulationError("power window holds fewer than two samples")
    charge = np.trapezoid(current[keep], time[keep])
    return float(-charge / (time[keep][-1] - time[keep][0]) * vdd)


def pulse_widths(time, wave, level):
    """Width of every complete high pulse: each rising crossing paired with the next falling one."""
    rises = crossings(time, wave, level)
    falls = crossings(time, wave, level, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def period_of(time, wave, level, skip=1):
    edges = crossings(time, wave, level)
    if edges.size < skip + 3:
        raise SimulationError("too few ring cycles to measure the period")
    return float(np.mean(np.diff(edges[skip:])))


def _ring_frequency(corner, folder, bias):
    record = ["v(r0p)", "v(r0n)"]
    deck = write_phase_deck(folder, "tune", corner, bias, 2e-9, record)
    run_ngspice(deck)
    time, wave = waves(folder, record)
    return 1e-9 / period_of(time, wave["v(r0p)"] - wave["v(r0n)"], 0.0)


def tune_ring(corner, folder, target_ghz, bias=None, tries=4):
    """Gate voltage of the ring's starving device that puts the ring near TARGET_GHZ (secant steps)."""
    bias = bias or RingBias()
    gates = [bias.gate, bias.gate - 0.03]
    freqs = []
    for gate in gates:
        bias.gate = gate
        freqs.append(_ring_frequency(corner, Path(folder) / "tune", bias))
    for _ in range(tries):
        if abs(freqs[-1] - target_ghz) < 0.01 * target_ghz:
            break
        slope = (freqs[-1] - freqs[-2]) / (gates[-1] - gates[-2])
        if slope >= 0:
            raise SimulationError("ring frequency does not fall with the starving gate voltage")
        step = float(np.clip((target_ghz - freqs[-1]) / slope, -0.08, 0.08))
        gates.append(gates[-1] + step)
        bias.gate = gates[-1]
        freqs.append(_ring_frequency(corner, Path(folder) / "tune", bias))
    if abs(freqs[-1] - target_ghz) > 0.03 * target_ghz:
        raise SimulationError(f"ring tuned to {freqs[-1]:.3f} GHz, not near {target_ghz} GHz")
    return bias, freqs[-1]


def measure_phase_path(corner, folder, target_ghz=4.0, bias=None, stop=3e-9, max_step="1p"):
    """Power, buffer delay, PH edge rate, systematic spacing and simulation cost of the phase path, mismatch off."""
    folder = Path(folder)
    bias, frequency = tune_ring(corner, folder, target_ghz, bias=bias)
    record = ["v(r0p)", "v(r0n)", "i(vph)"] + [f"v({phase})" for phase in PHASES]
    deck = write_phase_deck(folder / "path", "path", corner, bias, stop, record, max_step=max_step)
    log = run_ngspice(deck)
    time, wave = waves(deck.parent, record)
    settle = stop - 2e-9
    keep = time >= settle
    time = time[keep]
    wave = {name: values[keep] for name, values in wave.items()}

    from benches.mismatch import phase_edges, spacing_errors

    rows = phase_edges(time, [wave[f"v({phase})"] for phase in PHASES], corner.vdd / 2)
    period = float(np.mean(rows[:, 8] - rows[:, 0]))
    ph0 = wave["v(ph0)"]
    edges = crossings(time, ph0, corner.vdd / 2)
    slopes = np.interp(edges, time, np.gradient(ph0, time))
    cost = step_cost(log)
    counts = deck_elements(deck)
    return {
        "ring_ghz": frequency,
        "period_ps": period * 1e12,
        "power_mw": 1e3 * average_power(time, wave["i(vph)"], corner.vdd, rows[0, 0], rows[-1, 8]),
        "buffer_delay_ps": 1e12 * buffer_delay(time, wave["v(r0p)"] - wave["v(r0n)"], ph0, corner.vdd / 2),
        "ph_rise_ps": 1e12 * rise_time(time, ph0, corner.vdd),
        "ph_slope_mv_per_ps": float(np.mean(slopes)) * 1e-9,
        "spacing_ps": spacing_errors(rows) * 1e12,
        "transistors": counts["transistor"],
        "passives": counts["R"] + counts["C"],
        "ms_per_step": cost["ms_per_step"],
        "steps": cost["steps"],
        "steps_per_period": cost["steps"] * period / stop,
    }


def measure_release(corner, folder, target_ghz=4.0, enable_at=1.2e-9, stop=2.6e-9, bias=None):
    """Release of ph_en with the ring running: the narrowest first PH pulse against a steady pulse, and the
    highest PH level before release."""
    folder = Path(folder)
    bias, _ = tune_ring(corner, folder, target_ghz, bias=bias)
    record = [f"v({phase})" for phase in PHASES]
    deck = write_phase_deck(folder / "release", "release", corner, bias, stop, record, enable_at=enable_at)
    run_ngspice(deck)
    time, wave = waves(deck.parent, record)
    before = time < enable_at
    first, steady, idle = [], [], 0.0
    for name in record:
        widths = pulse_widths(time, wave[name], corner.vdd / 2)
        if widths.size < 3:
            raise SimulationError(f"{name} has {widths.size} pulses after release")
        first.append(widths[0])
        steady.append(np.median(widths[1:]))
        idle = max(idle, float(np.max(wave[name][before])))
    return {"first_pulse_ratio": float(np.min(np.array(first) / np.array(steady))), "idle_max_v": idle}


# phase gate: the DCO's frequency with ph_en held low and after its release, at the same codes

GATE_DECK = Path(__file__).resolve().parent / "phase_gate.sp"
GATE_DATA = "phase_gate.dat"
GATE_LEVELS = ["phases.sp", "dco.sp"]
GATE_VECTORS = ["r0p", "r0n"] + PHASES + ["supply"]
GATE_FINE = 256
GATE_OPTIONS = ".option method=trap chgtol=1e-16"
GATE_STEP = "1p"
RELEASE_S = 1.0e-9
WINDOW_S = (2.0e-9, 3.6e-9)
# the gates follow ph_en two divider clock cycles late, and every latch within one more ring cycle
HOLD_S = 3.65e-9
HELD_S = 1.0e-9
STANDBY_S = 4.75e-9
SETTLE_S = 0.4e-9
STOP_S = 5.35e-9


def gate_shift_pct(f_gated, f_running):
    """Frequency with the phases held, against the frequency with them running, in percent (positive when
    the held ring runs faster)."""
    values = []
    for name, value in (("gated", f_gated), ("running", f_running)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SimulationError(f"{name} frequency {value!r} is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"{name} frequency {value!r} is not a positive frequency")
        values.append(value)
    return 100.0 * (values[0] - values[1]) / values[1]


def release_pulses(time, wave, level, release):
    """First PH pulse after RELEASE against the median of the later ones, and the highest level before it.

    A wave that is already high at the release, or that gives fewer than three whole pulses after it,
    cannot show a clean release and fails."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SimulationError("time and wave must be equal one-dimensional arrays")
    if not time[0] < release < time[-1]:
        raise SimulationError("the release lies outside the record")
    before = time <= release
    idle = float(np.max(wave[before]))
    if idle >= level:
        raise SimulationError(f"the phase is at {idle:.3f} V before its release")
    widths = pulse_widths(time, wave, level)
    if widths.size < 3:
        raise SimulationError(f"{widths.size} whole pulses after the release")
    steady = float(np.median(widths[1:]))
    return {"first_s": float(widths[0]), "steady_s": steady, "ratio": float(widths[0] / steady), "idle_v": idle}


def hold_pulses(time, wave, level, hold, settle):
    """Last PH pulse against the median of the earlier ones, and the highest level from SETTLE after HOLD
    to the end of the record.

    A pulse cut short and held high, or a wave that never pulses, fails."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SimulationError("time and wave must be equal one-dimensional arrays")
    if not time[0] < hold + settle < time[-1]:
        raise SimulationError("the record ends before the hold has settled")
    widths = pulse_widths(time, wave, level)
    if widths.size < 3:
        raise SimulationError(f"{widths.size} whole pulses before the hold")
    rest = float(np.max(wave[time >= hold + settle]))
    steady = float(np.median(widths[:-1]))
    return {"last_s": float(widths[-1]), "steady_s": steady, "ratio": float(widths[-1] / steady), "rest_v": rest}


def ring_frequency(time, r0p, r0n, start, stop):
    try:
        times, signs = dco.crossings(time, np.asarray(r0p) - np.asarray(r0n))
        return dco.window_frequency(times, signs, start, stop)
    except dco.MeasureError as error:
        raise SimulationError(str(error)) from None


def gate_body(band, fine, release, hold, standby, stop, step=GATE_STEP, cold=False):
    dco.code_bits(band, fine)
    if not release < hold:
        raise ValueError("the hold must follow the release")
    analysis = ".tran {maxstep} {stop}" + (" uic" if cold else "")
    return "\n".join([
        f".param band={band} fine={fine} t_release={release:.12g} t_hold={hold:.12g} t_standby={standby:.12g}"
        f" stop={stop:.12g} maxstep={step}",
        GATE_OPTIONS,
        analysis,
        f".include {GATE_DECK}",
    ])


def read_gate(folder):
    """Time and the named columns of one run's waveform file."""
    data = read_wrdata(Path(folder) / GATE_DATA)
    if data.ndim != 2 or data.shape[1] != 1 + len(GATE_VECTORS):
        raise SimulationError(f"{GATE_DATA} has {data.shape[1]} columns for {len(GATE_VECTORS)} vectors")
    return data[:, 0], {vector: data[:, k + 1] for k, vector in enumerate(GATE_VECTORS)}


def run_gate(corner, folder, name, band, fine, release, hold, standby, stop, step=GATE_STEP):
    """One run of the gate deck, from the held ring's operating point, or with uic where that fails."""
    cells = dco.dco_cells(GATE_LEVELS, ("lane_input",))
    cold = False
    while True:
        deck = write_deck(Path(folder) / name, name, f"phase gate {name}", corner,
                          gate_body(band, fine, release, hold, standby, stop, step, cold), cells=cells, levels=GATE_LEVELS)
        try:
            log, cpu = run_ngspice_timed(deck)
            break
        except SimulationError:
            if cold or not dco.operating_point_failed(deck):
                raise
            cold = True
    return deck.parent, {"cold": cold, "cpu_s": cpu, "steps": step_cost(log)["steps"]}


def gate_figures(gated, running, vdd, release=RELEASE_S, window=WINDOW_S, hold=HOLD_S, held=HELD_S,
                 standby=STANDBY_S, settle=SETTLE_S):
    """Frequency shift, supply power, first and last pulses from the two runs, each a (time, columns) pair.
    The running run holds the phases again at HOLD and stops the ring at STANDBY."""
    figures = {}
    for name, (time, columns) in (("gated", gated), ("running", running)):
        freq, drift = ring_frequency(time, columns["r0p"], columns["r0n"], *window)
        figures[f"{name}_ghz"] = freq / 1e9
        figures[f"{name}_drift_pct"] = drift
        figures[f"{name}_power_mw"] = 1e3 * average_power(time, columns["supply"], vdd, *window)
    time, columns = gated
    for phase in PHASES:
        if np.max(columns[phase]) >= vdd / 2:
            raise SimulationError(f"{phase} rose with ph_en held low")
    time, columns = running
    pulses = {phase: release_pulses(time, columns[phase], vdd / 2, release) for phase in PHASES}
    last = {phase: hold_pulses(time, columns[phase], vdd / 2, hold, held) for phase in PHASES}
    stopped = time >= standby + settle
    if not np.any(stopped):
        raise SimulationError("the record ends before the ring has stopped")
    figures["ph_gate_shift_pct"] = gate_shift_pct(figures["gated_ghz"], figures["running_ghz"])
    figures["ph0_first_pulse_ratio"] = pulses["ph0"]["ratio"]
    figures["ph0_first_pulse_ps"] = 1e12 * pulses["ph0"]["first_s"]
    figures["ph0_steady_pulse_ps"] = 1e12 * pulses["ph0"]["steady_s"]
    figures["first_pulse_ratio_min"] = min(pulse["ratio"] for pulse in pulses.values())
    figures["idle_max_v"] = max(pulse["idle_v"] for pulse in pulses.values())
    figures["last_pulse_ratio_min"] = min(pulse["ratio"] for pulse in last.values())
    figures["held_max_v"] = max(pulse["rest_v"] for pulse in last.values())
    figures["standby_max_v"] = max(float(np.max(columns[phase][stopped])) for phase in PHASES)
    return figures


def measure_gate(corner, folder, band, fine=GATE_FINE, count=1, step=GATE_STEP):
    """Frequency and supply power with ph_en held low and after its release at the same codes, and the
    first PH pulses after the release."""
    plans = {
        "gated": (10 * WINDOW_S[1], 20 * WINDOW_S[1], 30 * WINDOW_S[1], WINDOW_S[1]),
        "running": (RELEASE_S, HOLD_S, STANDBY_S, STOP_S),
    }
    with ThreadPoolExecutor(max_workers=min(count, len(plans))) as pool:
        futures = {name: pool.submit(run_gate, corner, folder, name, band, fine, *plan, step=step)
                   for name, plan in plans.items()}
        runs = {name: future.result() for name, future in futures.items()}
    figures = gate_figures(read_gate(runs["gated"][0]), read_gate(runs["running"][0]), corner.vdd)
    return {"band": band, "fine": fine, **figures, "runs": {name: cost for name, (_, cost) in runs.items()}}


def gate_main(corner_name, folder, band=None, fine=GATE_FINE, step=GATE_STEP):
    """The gate bench at a named corner, or at signoff's corner where CORNER_NAME is None."""
    try:
        count = workers()
        corner = Corner.from_env() if corner_name is None else corner_named(corner_name)
    except ValueError as error:
        print(f"phase gate: {error}", file=sys.stderr)
        return 2
    background_priority()
    if band is None:
        if corner.name not in BAND_NEAR_4GHZ:
            print(f"phase gate: no band near 4 GHz known for {corner.name}; give one", file=sys.stderr)
            return 2
        band = BAND_NEAR_4GHZ[corner.name]
    try:
        result = measure_gate(corner, folder, band, fine, count, step)
    except SimulationError as error:
        print(f"phase gate bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.3f}")
        return 1
    runs = result.pop("runs")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, run in runs.items():
        print(f"run {name}: {run['steps']:.0f} steps, {run['cpu_s']:.1f} s, {'uic' if run['cold'] else 'operating point'}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


def path_main():
    corner = Corner.from_env()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ishlock-phases-")
    try:
        result = measure_phase_path(corner, folder)
    except SimulationError as error:
        print(f"phase path bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name == "spacing_ps":
            for k, spacing in enumerate(value):
                print(f"spacing{k}_nominal_ps = {spacing:.4f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase path benches")
    parser.add_argument("bench", nargs="?", default="path", choices=("path", "gate"))
    parser.add_argument("--corner", help="a corner of the limits; signoff's corner when left out under signoff, else tt")
    parser.add_argument("--folder")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int, default=GATE_FINE)
    parser.add_argument("--step", default=GATE_STEP, help="largest time step of the gate runs, for known-answer runs")
    args = parser.parse_args(argv)
    if args.bench == "path":
        return path_main()
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    corner = args.corner or (None if signoff_folder else "tt")
    folder = args.folder or signoff_folder or ROOT / "build" / "runs" / f"phase-gate-{corner}"
    return gate_main(corner, Path(folder), args.band, args.fine, args.step)


if __name__ == "__main__":
    sys.exit(main())
