"""The loop runs: the settling run (transistor TDC, co-simulated logic, behavioural oscillator and
divider fitted at the corner) and the reference cycles on transistors alone, started in lock."""

import time as clock
from pathlib import Path

import numpy as np

from benches import cosim
from benches import loop_measure as measure
from benches.common import SimulationError, read_wrdata, run_ngspice, write_deck

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 15e-12
REF_DELAY = 1e-9
RESET_RELEASE = 2e-9
DIV_EDGE_RATE = 100.0
# The wrapper writes the presets through the register port before it releases standby, which
# takes about 14 REF cycles with nothing analog running. Those cycles are clocked at 4 GHz so the
# run does not spend 56 ns at a 1 ps step before the oscillator starts.
FAST_EDGES = 13
FAST_PERIOD = 250e-12
SLOW_START = REF_DELAY + FAST_EDGES * FAST_PERIOD + T_REF / 4

CODE_PORTS = [f"t{i}" for i in range(1, 16)] + [f"b{i}" for i in range(5)]
TDC_PORTS = (
    ["refb", "div", "tdc_en", "tdc_trim", "tdc_reset"]
    + [f"s{i}" for i in range(7)]
    + [f"ca{i}" for i in range(6)]
    + [f"cb{i}" for i in range(6)]
    + ["sign", "busy"]
)
TDC_INSTANCE = "xtdc vdd vss " + " ".join(TDC_PORTS) + " tdc"


def fine_expression():
    """FINE from the DAC lines of the logic, as a voltage equal to the code."""
    thermometer = "+".join(f"v(t{i})" for i in range(1, 16))
    binary = "+".join(f"{1 << i}*v(b{i})" for i in range(5))
    return f"(32*({thermometer})+{binary})/vdd"


def quadratic_coefficients(band_freq_hz):
    """f(FINE) = c0 + c1 FINE + c2 FINE^2 through the band's points at FINE 0, 256 and 511, as the model."""
    coefficients = np.polyfit([0.0, 256.0, 511.0], np.asarray(band_freq_hz, dtype=float), 2)
    return coefficients[2], coefficients[1], coefficients[0]


def behavioural_oscillator(band_freq_hz, ratio, t_first_div):
    """Oscillator and divider as one phase integrator, fitted to the DCO bench's band at this corner.

    The ring's frequency is the band's quadratic through FINE 0, 256 and 511; the integrator holds
    the DCO's phase lead over N times the reference (in DCO cycles) and starts when div_run rises,
    so the first DIV edge after release falls at T_FIRST_DIV modulo the reference period.
    """
    c0, c1, c2 = quadratic_coefficients(band_freq_hz)
    nominal = ratio * F_REF
    return f"""
* behavioural oscillator and divider of the settling run
bfine fine vss v={{{fine_expression()}}}
bfreq freq vss v={{{c0:.9g} + {c1:.9g}*v(fine) + {c2:.9g}*v(fine)*v(fine)}}
bgate gate vss v={{0.5*(1+tanh(40*(v(div_run)/vdd-0.5)))}}
bphase vss lead i={{1e-9*v(gate)*(v(freq)-{nominal:.9g})}}
cphase lead vss 1n
rphase lead vss 1e15
bdiv divraw vss v={{vdd*v(gate)*0.5*(1+tanh({DIV_EDGE_RATE}*sin(2*pi*({F_REF:.9g}*(time-{t_first_div:.12g})+v(lead)/{ratio}))))}}
xdivbuf vss vdd divraw div BUFx2_ASAP7_75t_R
cw_divraw divraw vss {{0.15f*wire*cscale}}
"""


def ref_schedule(slow_cycles, shifts=None):
    """REF rising edges: FAST_EDGES at 4 GHz, then SLOW_CYCLES at 250 MHz, each slow edge moved by SHIFTS[k]."""
    fast = REF_DELAY + FAST_PERIOD * np.arange(FAST_EDGES)
    slow = SLOW_START + T_REF * np.arange(slow_cycles)
    if shifts is not None:
        slow = slow + np.asarray(shifts, dtype=float)
    return fast, slow


def ref_waveform(fast, slow):
    points = ["0 0"]
    for edges, period in ((fast, FAST_PERIOD), (slow, T_REF)):
        for edge in edges:
            fall = edge + period / 2
            points.append(f"{edge - EDGE / 2:.12g} 0 {edge + EDGE / 2:.12g} {{vdd}}")
            points.append(f"{fall - EDGE / 2:.12g} {{vdd}} {fall + EDGE / 2:.12g} 0")
    return "pwl(" + " ".join(points) + ")"


def sources(fast, slow):
    """Supply, reset and REF; bench drivers give REF and RST_N a real source."""
    return f"""
vsupply vdd 0 pwl(0 0 300p {{vdd}})
vground vss 0 0
vbench vbench 0 pwl(0 0 300p {{vdd}})
vrefsrc refsrc vss {ref_waveform(fast, slow)}
vrstsrc rstsrc vss pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {{vdd}})
xrefdrive vss vbench refsrc ref BUFx2_ASAP7_75t_R
xrstdrive vss vbench rstsrc rst_n BUFx2_ASAP7_75t_R
xrefbuf0 vss vdd ref refi BUFx2_ASAP7_75t_R
xrefbuf1 vss vdd refi refb BUFx4_ASAP7_75t_R
cw_ref ref vss {{0.15f*wire*cscale}}
cw_refi refi vss {{0.15f*wire*cscale}}
cw_refb refb vss {{1f*wire*cscale}}
cw_div div vss {{1f*wire*cscale}}
"""


def analysis(stop, max_step, data, probes):
    """Transient from a supply ramp (the kit flip-flops and the parked ring have no operating point).

    The kit's DFFASRHQNx1 needs a charge tolerance near its own node charges: with the default of
    10 fC ngspice cannot converge at a reset release after a long step. KLU failed at REF edges in
    the TDC's runs, so the default solver stays.
    The control block quits after writing, or batch mode would run the analysis a second time.
    """
    vectors = " ".join(probes)
    return f"""
.option method=trap chgtol=1e-17
.tran 1p {stop:.6g} 0 {max_step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} {vectors}
rusage all
quit 0
.endc
"""


def settle_deck(folder, corner, presets, band_freq_hz, error_s, t_target_s, cycles, cells):
    """Deck of the settling run; DIV starts ERROR_S late against REF plus the target offset."""
    fast, slow = ref_schedule(cycles + 8)
    stop = slow[-1] + T_REF / 2
    ratio = 14 + presets["ratio"]
    t_first_div = slow[0] + t_target_s + error_s
    logic = cosim.logic_subckt(folder, presets)
    probes = ["refb", "div", "sign", "busy", "tdc_en", "div_run"] + CODE_PORTS
    body = (
        logic
        + sources(fast, slow)
        + cosim.logic_instance("xlogic", {"ref": "refb"})
        + TDC_INSTANCE
        + "\n"
        + behavioural_oscillator(band_freq_hz, ratio, t_first_div)
        + analysis(stop, "20p", "settle.dat", [f"v({probe})" for probe in probes])
    )
    deck = write_deck(folder, "settle", "ishlock settling run", corner, body, cells=cells, levels=["tdc.sp"])
    return deck, probes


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


def run_settle(folder, corner, presets, band_freq_hz, error_s, t_target_s, cycles, cells):
    """Run the settling run; phase errors and FINE per cycle from the first DIV edge on."""
    folder = Path(folder)
    deck, probes = settle_deck(folder, corner, presets, band_freq_hz, error_s, t_target_s, cycles, cells)
    started = clock.process_time()
    wall = clock.time()
    run_ngspice(deck)
    elapsed = clock.time() - wall
    time, columns = read_columns(folder / "settle.dat", probes)
    half = corner.vdd / 2
    ref = measure.crossings(time, columns["refb"], half)
    div = measure.crossings(time, columns["div"], half)
    if div.size < 20:
        raise SimulationError(f"settling run gave {div.size} DIV edges")
    errors = measure.phase_errors(ref, div, t_target_s)
    samples = [edge + T_REF / 2 for edge in ref if div[0] <= edge + T_REF / 2 <= time[-1] - T_REF / 4]
    fine = codes_per_cycle(time, columns, corner.vdd, samples)
    return {
        "phase_error_s": errors,
        "fine": fine,
        "seconds": elapsed,
        "cpu_seconds": clock.process_time() - started,
    }


LEVELS = ["phases.sp", "dco.sp", "divider.sp", "tdc.sp", "ishlock.sp"]
PHASES = [f"ph{i}" for i in range(8)]


def lanes():
    """Four lane inputs and 2 fF of wire on every phase output."""
    lines = ["* lane inputs"]
    for phase in PHASES:
        for lane in range(4):
            lines.append(f"xlane_{phase}_{lane} {phase} lane_{phase}_{lane} vdd vss lane_input")
        lines.append(f"cw_{phase} {phase} vss {{2f*wire*cscale}}")
    return "\n".join(lines) + "\n"


def transistor_deck(folder, name, corner, presets, fast, slow, cells):
    logic = cosim.logic_subckt(folder, presets)
    inner = ["refb", "div", "divclk"] + CODE_PORTS
    probes = [f"xip.{node}" for node in inner] + ["ph0"]
    stop = slow[-1] + T_REF / 2
    body = (
        logic
        + sources(fast, slow)
        + "xip vdd vss ref rst_n " + " ".join(PHASES) + " lock cal_fail ishlock\n"
        + "cw_lock lock vss {0.15f*wire*cscale}\ncw_cal_fail cal_fail vss {0.15f*wire*cscale}\n"
        + lanes()
        + analysis(stop, "5p", f"{name}.dat", [f"v({probe})" for probe in probes] + ["i(vsupply)"])
    )
    deck = write_deck(folder, name, f"ishlock {name} on transistors", corner, body, cells=cells, levels=LEVELS)
    return deck, probes + ["supply"]


def run_transistors(folder, name, corner, presets, fast, slow, cells):
    folder = Path(folder)
    deck, probes = transistor_deck(folder, name, corner, presets, fast, slow, cells)
    wall = clock.time()
    run_ngspice(deck)
    elapsed = clock.time() - wall
    time, columns = read_columns(folder / f"{name}.dat", probes)
    return time, columns, elapsed


def lock_alignment(time, columns, vdd, t_target_s):
    """Offset of the first DIV edges from REF plus the target, the shift that puts the loop in lock."""
    half = vdd / 2
    ref = measure.crossings(time, columns["xip.refb"], half)
    div = measure.crossings(time, columns["xip.div"], half)
    if div.size < 2:
        raise SimulationError(f"alignment run gave {div.size} DIV edges")
    errors = measure.phase_errors(ref, div[:2], t_target_s)
    return float(np.mean(errors)), div
