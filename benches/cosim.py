"""The logic as a SPICE subcircuit, co-simulated in Icarus through d_cosim."""

import resource
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from benches.common import ROOT, SimulationError, read_wrdata, run_ngspice, write_deck
from model.registers import reset_shifts

VVP = ROOT / "build" / "logic" / "ishlock_cosim.vvp"
RUN_VVP_NAME = "ishlock_cosim.vvp"

INPUT_PORTS = (
    ["ref", "rst_n", "sign", "busy"]
    + [f"s{i}" for i in range(7)]
    + [f"ca{i}" for i in range(6)]
)
OUTPUT_PORTS = (
    [f"band{i}" for i in range(5)]
    + [f"t{i}" for i in range(1, 16)]
    + [f"b{i}" for i in range(5)]
    + ["bias_en", "dco_en", "ph_en", "div_run", "tdc_en", "tdc_trim", "tdc_reset"]
    + ["ratio0", "ratio1", "lock", "cal_fail"]
)
PORTS = ["vdd", "vss"] + INPUT_PORTS + OUTPUT_PORTS
FINE_PORTS = [f"t{i}" for i in range(1, 16)] + [f"b{i}" for i in range(5)]

REF_PERIOD = 4e-9
RING_STATE_P7 = (1, 0, 1, 0, 1, 0, 1)

# name: (plusarg, default, lowest, highest)
PRESETS = {
    "band": ("band", 16, 0, 31),
    "fine": ("fine", 256, 0, 511),
    "ratio": ("ratio", 2, 0, 3),
    "n_ref": ("nref", 330, 1, 1023),
    "target": ("target", 24, 0, 1023),
    "kp_a": ("kpa", reset_shifts()["kp_shift_a"], 0, 15),
    "kp_b": ("kpb", reset_shifts()["kp_shift_b"], 0, 15),
    "ki_c": ("kic", reset_shifts()["ki_shift_c"], 0, 15),
    "ki_d": ("kid", reset_shifts()["ki_shift_d"], 0, 15),
    "release": ("release", 4, 0, 15),
    "awake": ("awake", 0, 0, 1),
}


class LogicBuildError(SimulationError):
    """The co-simulation image of the logic could not be built or found."""


def logic_sources(root=ROOT):
    root = Path(root)
    return sorted((root / "rtl").glob("*.sv")) + [root / "tb" / "ishlock_cosim.sv"]


def build_logic(root=ROOT):
    """Run `make logic` when the vvp image is missing or older than a source; return its path."""
    root = Path(root)
    vvp = root / "build" / "logic" / "ishlock_cosim.vvp"
    sources = logic_sources(root)
    missing = [source for source in sources if not source.is_file()]
    if missing:
        raise LogicBuildError(f"missing logic source {missing[0]}")
    newest = max(source.stat().st_mtime for source in sources)
    if vvp.is_file() and vvp.stat().st_mtime >= newest:
        return vvp
    proc = subprocess.run(
        ["make", "-C", str(root), "logic"],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        stdin=subprocess.DEVNULL,
        text=True,
    )
    if proc.returncode != 0:
        raise LogicBuildError(f"make logic failed:\n{proc.stdout[-2000:]}")
    if not vvp.is_file():
        raise LogicBuildError(f"make logic left no {vvp}")
    return vvp


def preset_plusargs(presets=None):
    """Plusargs for the wrapper, every preset written out, lower case."""
    presets = dict(presets or {})
    unknown = sorted(set(presets) - set(PRESETS))
    if unknown:
        raise ValueError(f"unknown logic preset {unknown[0]}")
    plusargs = []
    for name, (plusarg, default, lowest, highest) in PRESETS.items():
        value = presets.get(name, default)
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"preset {name} must be an integer, not {value!r}")
        value = int(value)
        if not lowest <= value <= highest:
            raise ValueError(f"preset {name}={value} outside {lowest}..{highest}")
        plusargs.append(f"+{plusarg}={value}")
    return plusargs


def _bus_lines(prefix, items, per_line=8):
    lines = []
    for start in range(0, len(items), per_line):
        first = prefix if start == 0 else "+"
        lines.append(f"{first} " + " ".join(items[start:start + per_line]))
    return lines


def logic_subckt(run_folder, presets=None, vvp=None, output_delay=30e-12, edge=10e-12):
    """Copy the vvp image into RUN_FOLDER and return the text of subckt `logic`."""
    vvp = Path(vvp) if vvp is not None else VVP
    if not vvp.is_file():
        raise LogicBuildError(f"missing logic image {vvp}; run make logic")
    if not 1e-12 <= output_delay < 1e-9 or not 1e-12 <= edge < 1e-9:
        raise ValueError("logic output delay and edge must lie between 1 ps and 1 ns")
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, run_folder / RUN_VVP_NAME)

    sim_args = " ".join(f'"{arg}"' for arg in [RUN_VVP_NAME] + preset_plusargs(presets))
    digital_in = [f"d_{port}" for port in INPUT_PORTS]
    digital_out = [f"d_{port}" for port in OUTPUT_PORTS]
    sensed = [f"%vd({port} vss)" for port in INPUT_PORTS]

    # An input event 1 ps after a source breakpoint can land one rounding step
    # away from it and stop the run with "timestep too small"; breakpoints
    # closer than 1 fs are merged instead.
    lines = [".option minbreak=1e-15"]
    lines += _bus_lines(".subckt logic", PORTS, per_line=12)

    # inputs sliced at half the supply
    lines.append("alogic_in [")
    lines += _bus_lines("+", sensed, per_line=6)
    lines.append("+ ] [")
    lines += _bus_lines("+", digital_in, per_line=8)
    lines.append("+ ] logic_in")
    lines.append(
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
        " rise_delay=1e-12 fall_delay=1e-12"
    )

    # Icarus image of the logic and its wrapper
    lines.append("alogic_core [")
    lines += _bus_lines("+", digital_in, per_line=8)
    lines.append("+ ] [")
    lines += _bus_lines("+", digital_out, per_line=8)
    lines.append("+ ] logic_core")
    lines.append(f'.model logic_core d_cosim simulation="ivlng" delay={output_delay:.4g}')
    lines.append(f"+ sim_args=[{sim_args}]")

    # outputs driven rail to rail
    lines.append("alogic_out [")
    lines += _bus_lines("+", digital_out, per_line=8)
    lines.append("+ ] [")
    lines += _bus_lines("+", OUTPUT_PORTS, per_line=8)
    lines.append("+ ] logic_out")
    lines.append(
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
        f" input_load=1e-15 t_rise={edge:.4g} t_fall={edge:.4g}"
    )
    for port in OUTPUT_PORTS:
        lines.append(f"cwire_{port} {port} vss {{0.15f*wire*cscale}}")
    lines.append(".ends logic")
    return "\n".join(lines) + "\n"


def logic_instance(name="xlogic", nodes=None):
    """An instance line of subckt `logic`; NODES maps a port to a net, others keep the port name."""
    nodes = dict(nodes or {})
    unknown = sorted(set(nodes) - set(PORTS))
    if unknown:
        raise ValueError(f"logic has no port {unknown[0]}")
    nets = [nodes.get(port, port) for port in PORTS]
    return "\n".join(_bus_lines(name, nets + ["logic"], per_line=12)) + "\n"


def fine_code(thermometer, binary):
    """FINE from t1..t15 and b0..b4 given as 0/1; a broken thermometer is an error."""
    thermometer = [int(bit) for bit in thermometer]
    binary = [int(bit) for bit in binary]
    if len(thermometer) != 15 or len(binary) != 5:
        raise ValueError("FINE needs 15 thermometer and 5 binary bits")
    if any(bit not in (0, 1) for bit in thermometer + binary):
        raise ValueError("FINE bits must be 0 or 1")
    segments = sum(thermometer)
    if thermometer != [1] * segments + [0] * (15 - segments):
        raise ValueError(f"thermometer code not contiguous: {thermometer}")
    return 32 * segments + sum(bit << i for i, bit in enumerate(binary))


def logic_bits(levels, vdd, margin=0.2):
    """Logic values of settled node voltages; a level inside the margin band is an error."""
    bits = []
    for level in levels:
        if level <= margin * vdd:
            bits.append(0)
        elif level >= (1.0 - margin) * vdd:
            bits.append(1)
        else:
            raise ValueError(f"level {level:g} V is neither low nor high at vdd {vdd:g} V")
    return bits


def fine_from_levels(levels, vdd):
    """FINE from the voltages of t1..t15 followed by b0..b4."""
    bits = logic_bits(levels, vdd)
    if len(bits) != 20:
        raise ValueError("FINE needs 20 levels, t1..t15 then b0..b4")
    return fine_code(bits[:15], bits[15:])


def _buffered_source(name, node, value_expr):
    """A source through a kit buffer, so the logic input sees a real edge."""
    return [
        f"v{name} {name}_src 0 {value_expr}",
        f"xbuf_{name} 0 vdd {name}_src {node} BUFx2_ASAP7_75t_R",
        f"cwire_{name} {node} 0 {{0.15f*wire*cscale}}",
    ]


def smoke_body(late, stop, reset_at=2e-9, count_at=1e-9, max_step=1e-12):
    """Sources, loads and analysis of the smoke deck around `logic`.

    REF and RST_N come through kit buffers. The TDC inputs stand in for the
    TDC as sources with 15 ps edges: the ring is held at phase 7 and both
    counters advance by one each REF cycle, so every window reads 14 stages,
    late (sign high) or early.
    """
    edge = 15e-12
    lines = [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
    ]
    lines += _buffered_source(
        "ref", "ref", f"pulse(0 {{vdd}} 0 {edge:g} {edge:g} {REF_PERIOD / 2 - edge:g} {REF_PERIOD:g})"
    )
    lines += _buffered_source("rst_n", "rst_n", f"pulse(0 {{vdd}} {reset_at:g} {edge:g} {edge:g} 1 2)")
    lines.append(f"vsign sign 0 {'{vdd}' if late else '0'}")
    lines.append("vbusy busy 0 0")
    for i, level in enumerate(RING_STATE_P7):
        lines.append(f"vs{i} s{i} 0 {'{vdd}' if level else '0'}")

    # binary counters, cb one count behind ca
    for prefix, lag in (("ca", 0), ("cb", 1)):
        for i in range(6):
            width = (2**i) * REF_PERIOD
            delay = count_at + (2**i + lag) * REF_PERIOD
            lines.append(
                f"v{prefix}{i} {prefix}{i} 0 pulse(0 {{vdd}} {delay:g} {edge:g} {edge:g} {width - edge:g} {2 * width:g})"
            )

    lines.append(logic_instance().rstrip())

    # code and control wires to the receiving levels
    for port in OUTPUT_PORTS:
        lines.append(f"cload_{port} {port} 0 {{1f*wire*cscale}}")

    probes = " ".join(f"v({port})" for port in FINE_PORTS + ["ph_en"])
    lines += [
        ".option method=trap",
        f".tran 1p {stop:g} 0 {max_step:g} uic",
        ".control",
        "run",
        f"wrdata smoke_fine.txt {probes}",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def write_smoke_deck(folder, corner, late, stop=400e-9, presets=None, max_step=1e-12):
    """Deck smoke_late or smoke_early in FOLDER: the logic with fixed TDC inputs."""
    name = "smoke_late" if late else "smoke_early"
    body = logic_subckt(folder, presets) + smoke_body(late, stop, max_step=max_step)
    title = f"logic smoke, {'late' if late else 'early'} DIV, corner {corner.name}"
    return write_deck(folder, name, title, corner, body, cells=["BUFx2_ASAP7_75t_R"])


def fine_samples(data, times, vdd):
    """FINE at each of TIMES from wrdata columns of t1..t15, b0..b4 (and any after them)."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2 * len(FINE_PORTS):
        raise ValueError("waveform data lacks the FINE columns")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError("waveform time is not monotonic")
    codes = []
    for when in times:
        if not scale[0] <= when <= scale[-1]:
            raise ValueError(f"sample time {when:g} outside the waveform")
        levels = [np.interp(when, scale, data[:, 2 * k + 1]) for k in range(len(FINE_PORTS))]
        codes.append(fine_from_levels(levels, vdd))
    return codes


def run_smoke(folder, corner, late, stop=400e-9, presets=None, max_step=1e-12):
    """Run one smoke deck; return FINE and PH_EN at each REF falling edge, wall and CPU seconds."""
    deck = write_smoke_deck(folder, corner, late, stop, presets, max_step)
    started = time.perf_counter()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = time.perf_counter() - started
    cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = read_wrdata(Path(folder) / "smoke_fine.txt")
    times = np.arange(REF_PERIOD / 2, stop - REF_PERIOD / 4, REF_PERIOD)
    fine = fine_samples(data, times, corner.vdd)
    running = [float(np.interp(when, data[:, 0], data[:, 2 * len(FINE_PORTS) + 1])) > corner.vdd / 2
               for when in times]
    return {
        "times": list(times),
        "fine": fine,
        "running": running,
        "seconds": seconds,
        "cpu_seconds": cpu_seconds,
        "stop": stop,
    }


def fine_trend(fine, running):
    """+1 when FINE only rises once the loop runs, -1 when it only falls, 0 otherwise."""
    if len(fine) != len(running):
        raise ValueError("FINE and PH_EN samples differ in number")
    if True not in running:
        raise ValueError("the loop never ran")
    start = running.index(True)
    if start == 0:
        raise ValueError("no sample of FINE before the loop ran")
    codes = [fine[start - 1]] + list(fine[start:])
    if len(codes) < 3:
        raise ValueError("too few samples with the loop running")
    steps = np.diff(codes)
    if np.all(steps >= 0) and codes[-1] > codes[0]:
        return 1
    if np.all(steps <= 0) and codes[-1] < codes[0]:
        return -1
    return 0
