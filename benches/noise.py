"""Device noise and impulse sensitivity of the ring, its bias and the gated ring, for the model's jitter."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.common import (
    ROOT,
    SimulationError,
    corner_named,
    cpu_minutes,
    process_pool,
    read_wrdata,
    run_ngspice,
    write_deck,
    workers,
)
from benches.dco import LANE_CELL, LEVELS, MeasureError, crossings, dco_cells, window_frequency

BENCHES = ROOT / "benches"
DCO_DECK = BENCHES / "noise_dco.sp"
ISF_DECK = BENCHES / "noise_isf.sp"
POINTS_DECK = BENCHES / "noise_points.sp"
BIAS_DECK = BENCHES / "noise_bias.sp"
GATED_DECK = BENCHES / "noise_gated.sp"

F_REF_HZ = 250e6
# the model scales the noise measured in the band of this ratio to the bands of the others
RATIO = 16
RATIOS = (14, 15, 16, 17)
# the model's lock codes for RATIO from the blocks bench's tuning table at each corner, for runs
# without that table; any other corner takes a middle band at mid-scale
PROBED_CODES = {"tt": (10, 298), "ss_hot": (3, 228), "ff_cold": (20, 251)}
MIDDLE_CODES = (11, 256)

KICKS = 20
CHARGE_C = 0.5e-15
# The run starts with uic, and the phase path's enable and the bias take about a nanosecond to
# settle. A reference segment from 0.9 ns doubled the fit's residual at tt and moved the ISF's mean
# by 0.2 ps/fC, so the reference segment starts at START_S and holds about three periods.
START_S = 1.4e-9
FIRST_KICK_S = 2.1e-9
# kicks come every (1 + 1/KICKS) estimated periods, so they walk once through the cycle; each
# segment's phase is read from the crossings after RECOVERY periods, once the amplitude has recovered
RECOVERY = 0.35
GUARD = 0.05
STEP_SETTLE_S = 0.3e-9
# two periods after the step hold four crossings of a stage's output in any band; a fixed 0.5 ns
# held three at 3.75 GHz
STEP_WINDOW_PERIODS = 2
# about 2 % of the ring's current, small enough to be linear
STEP_CURRENT_A = 20e-6
# a ring still settling leaves the fit's residual above the 15 to 20 fs of a settled one
RESIDUAL_LIMIT_S = 100e-15
ISF_STEP = "5p"
ISF_OPTIONS = ".option method=trap chgtol=1e-16"

ISF_COLUMNS = ("r0p", "r0n", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "vtop", "starve_current")
RING_NODES = 8
# the devices of stage 0 that drive r0p (the others drive r0n, which the noise deck holds)
NODE_DEVICES = ("n3", "n4", "n7", "n8")
WHITE_HZ = 1e9
# The bias and the DAC move the ring's frequency at the offset itself, so their white level is the largest
# read inside the integrated band. 1 GHz lies above the replica loop's band, where the level shifter's
# noise shows and a filtered reference looks quieter than it is at 1 MHz.
SUPPLY_WHITE_HZ = (1e6, 1e7, 1e8)
FLICKER_HZ = (1e4, 1e6)
DAC_CELLS = ("xhold.", "xseg", "xbin.")
BIAS_CELLS = ("xbias.",)
BIAS_CELL_NAMES = ["replica_bias", "dump_holder", "dac_segment", "dac_binary"]


class NoiseError(ValueError):
    """Noise data that cannot give the figure."""


# kick run

def kick_times(period_estimate, kicks=KICKS, first=FIRST_KICK_S):
    spacing = (1 + 1 / kicks) * period_estimate
    return [first + k * spacing for k in range(kicks)]


def step_plan(kicks, period_estimate):
    step_at = kicks[-1] + (1 + 1 / len(kicks)) * period_estimate
    return step_at, step_at + STEP_SETTLE_S + STEP_WINDOW_PERIODS * period_estimate


def isf_params(band, fine, charge, kicks, step_at, step_current, stop, step=ISF_STEP):
    return [
        f".param band={band} fine={fine} charge={charge:.6g} step_at={step_at:.12g} step_current={step_current:.6g}",
        ".param " + " ".join(f"kick{k + 1}={time:.12g}" for k, time in enumerate(kicks)),
        ISF_OPTIONS,
        f".tran {step} {stop:.12g} uic",
        f".include {DCO_DECK}",
        f".include {ISF_DECK}",
    ]


def typed_crossings(time, columns):
    """Zero crossings of the four differential stage outputs, with a type 0..7 (stage, then falling)."""
    times, types = [], []
    for stage in range(4):
        found, signs = crossings(time, columns[f"r{stage}p"] - columns[f"r{stage}n"])
        times.append(found)
        types.append(2 * stage + (signs < 0).astype(int))
    times = np.concatenate(times)
    types = np.concatenate(types)
    order = np.argsort(times)
    return times[order], types[order]


def segment_phases(times, types, starts, stops, period_guess):
    """Fit t = a[type] + m T + R[segment] to the crossings inside each segment's window, R[0] = 0.

    Returns the period, the type offsets, the segment shifts R and the rms residual.
    """
    times = np.asarray(times, dtype=float)
    types = np.asarray(types, dtype=int)
    if times.ndim != 1 or times.shape != types.shape or times.size == 0:
        raise MeasureError("crossings must be one list with one type each")
    segments = len(starts)
    if segments != len(stops) or segments < 2:
        raise MeasureError("need a window for every segment, at least two")
    kinds = int(types.max()) + 1
    first = (times >= starts[0]) & (times <= stops[0])
    anchor = {}
    for kind in range(kinds):
        found = times[first & (types == kind)]
        if found.size < 2:
            raise MeasureError(f"crossing type {kind} appears {found.size} times before the first kick")
        anchor[kind] = found[0]
    rows, values = [], []
    for segment, (start, stop) in enumerate(zip(starts, stops)):
        keep = (times >= start) & (times <= stop)
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"segment {segment} has {np.count_nonzero(keep)} crossings")
        for time, kind in zip(times[keep], types[keep]):
            cycles = round((time - anchor[kind]) / period_guess)
            row = np.zeros(1 + kinds + segments - 1)
            row[0] = cycles
            row[1 + kind] = 1.0
            if segment:
                row[kinds + segment] = 1.0
            rows.append(row)
            values.append(time)
    design = np.array(rows)
    values = np.array(values)
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ solution
    period = float(solution[0])
    if not period > 0:
        raise MeasureError("the fitted period is not positive")
    shifts = np.concatenate([[0.0], solution[1 + kinds:]])
    return period, solution[1:1 + kinds], shifts, float(np.sqrt(np.mean(residual ** 2)))


def kick_response(time, columns, kicks, charge, period_guess, step_at, start=START_S):
    """Delay per unit charge (s/C) of each kick and the phase of the cycle it hit, 0 at r0p - r0n rising."""
    times, types = typed_crossings(time, columns)
    starts = [start] + [kick + RECOVERY * period_guess for kick in kicks]
    stops = [kick - GUARD * period_guess for kick in kicks] + [step_at - GUARD * period_guess]
    period, offsets, shifts, residual = segment_phases(times, types, starts, stops, period_guess)
    if residual > RESIDUAL_LIMIT_S:
        raise MeasureError(f"crossings miss the fitted phases by {residual * 1e15:.0f} fs rms; the ring drifts")
    delays = np.diff(shifts)
    phases = np.array([((kick - offsets[0] - shift) / period) % 1.0 for kick, shift in zip(kicks, shifts[:-1])])
    return {
        "period_s": period,
        "phase": phases,
        "isf_s_per_c": delays / charge,
        "residual_s": residual,
        "anchor_s": float(offsets[0]),
    }


def cycle_voltages(time, columns, anchor, period, phases, before):
    """Node voltages at PHASES of the last whole cycle that ends before BEFORE."""
    cycles = math.floor((before - anchor) / period) - 1
    if cycles < 0:
        raise MeasureError("no whole cycle before the first kick")
    start = anchor + cycles * period
    if start < time[0]:
        raise MeasureError("the cycle starts before the record")
    at = start + np.asarray(phases) * period
    return {name: np.interp(at, time, columns[name]) for name in columns}


def step_sensitivity(time, columns, before, step_at, step_current, start=START_S):
    """Frequency change per ampere into the ring's supply, from the runs before the kicks and after the step."""
    times, signs = crossings(time, columns["r0p"] - columns["r0n"])
    base, _ = window_frequency(times, signs, start, before, minimum_crossings=4)
    after, _ = window_frequency(times, signs, step_at + STEP_SETTLE_S, time[-1], minimum_crossings=4)
    return base, (after - base) / step_current


# raw files

def read_raw(path):
    """Vectors of an ASCII rawfile written by ngspice, by name (real plots only)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing rawfile {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path.name} is not an ASCII rawfile") from error
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise SimulationError(f"{path.name} holds {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, table[:, k])
    return vectors


def device_spectra(vectors):
    """Each device's total and flicker noise (A^2/Hz, the outputs being 1 ohm transresistances) by device name.

    ngspice lists a device's total and then its parts under the total's name with a suffix
    (_1overf, _id, _thermal ...), so a name is a part where cutting its last suffix leaves a device.
    """
    if "frequency" not in vectors:
        raise NoiseError("no frequency vector")
    spectra = {name[len("onoise_"):]: np.asarray(values, dtype=float) ** 2 for name, values in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: values for name, values in spectra.items()
              if "_" not in name or name.rsplit("_", 1)[0] not in spectra}
    flicker = {name: spectra[f"{name}_1overf"] for name in totals if f"{name}_1overf" in spectra}
    if not totals:
        raise NoiseError("no per-device noise in the rawfile")
    return np.asarray(vectors["frequency"], dtype=float), totals, flicker


def at_frequency(frequency, values, target):
    index = np.nonzero(np.isclose(frequency, target, rtol=1e-6))[0]
    if index.size != 1:
        raise NoiseError(f"no noise point at {target:g} Hz")
    return float(values[index[0]])


# cycle averages

def cycle_mean(phases, values):
    """Mean over one cycle of VALUES sampled at PHASES (0..1, any order), trapezoidal and periodic."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise NoiseError("need at least three samples of the cycle, one value each")
    if np.any((phases < 0) | (phases >= 1)) or not np.all(np.isfinite(values)):
        raise NoiseError("phases must lie in [0, 1) and values be finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples at the same phase")
    wrapped_phases = np.concatenate([phases, [phases[0] + 1]])
    wrapped_values = np.concatenate([values, [values[0]]])
    return float(np.trapezoid(wrapped_values, wrapped_phases))


def ring_timing_noise(phases, isf, white, flicker, nodes=RING_NODES):
    """Timing-rate noise of the ring (1/Hz): white <h^2 S_w> and each device's flicker <h sqrt(S_f)>^2.

    ISF is the delay per charge at each phase, WHITE the node's white current noise there and FLICKER
    a dict of device -> flicker current noise at each phase; every node of the ring adds the same.
    """
    isf = np.asarray(isf, dtype=float)
    white_rate = nodes * cycle_mean(phases, isf ** 2 * np.asarray(white, dtype=float))
    flicker_rate = nodes * sum(cycle_mean(phases, isf * np.sqrt(np.asarray(values, dtype=float))) ** 2
                               for values in flicker.values())
    return white_rate, flicker_rate


def power_law(low, high, f_low, f_high):
    """Coefficient at 1 Hz and exponent of a PSD known at two frequencies."""
    if not (low > 0 and high > 0 and f_high > f_low > 0):
        raise NoiseError("a power law needs two positive values at rising frequencies")
    exponent = math.log(low / high) / math.log(f_high / f_low)
    return low * f_low ** exponent, exponent


# runs

def lock_codes_for(corner_name, params=None, ratio=RATIO):
    """Band and FINE for RATIO times the reference, with where they came from."""
    if params is not None:
        from model import loop as model_loop

        band, fine = model_loop.lock_codes(params, ratio)
        return int(band), int(round(fine)), "the model's lock codes from this corner's tuning table"
    for folder in (f"blocks-{corner_name}", f"loop-{corner_name}"):
        path = ROOT / "build" / "runs" / folder / "model_params.json"
        if path.is_file():
            return lock_codes_for(corner_name, json.loads(path.read_text()), ratio)[:2] + (
                f"the model's lock codes from build/runs/{folder}/model_params.json",)
    if ratio != RATIO:
        raise NoiseError(f"no tuning table at {corner_name} for the band of N = {ratio}")
    if corner_name in PROBED_CODES:
        band, fine = PROBED_CODES[corner_name]
        return band, fine, "the lock codes of a blocks run at this corner"
    band, fine = MIDDLE_CODES
    return band, fine, "a middle band at mid-scale"


def run_isf(corner, folder, band, fine, charge=CHARGE_C, period_estimate=1 / (RATIO * F_REF_HZ)):
    """The kick run: ISF, node voltages at the kicked phases, frequency and its sensitivity to current.

    The run starts with uic from a travelling-wave state of the ring, because the operating point of
    the DCO deck does not converge at ff_cold, and the deck's nodesets start the bias near its levels.
    The kick fit's residual shows a ring still drifting.
    """
    name = "isf"
    kicks = kick_times(period_estimate)
    step_at, stop = step_plan(kicks, period_estimate)
    body = isf_params(band, fine, charge, kicks, step_at, STEP_CURRENT_A, stop)
    deck = write_deck(Path(folder) / name, name, f"ring impulse sensitivity, band {band} fine {fine}", corner,
                      "\n".join(body), cells=dco_cells(LEVELS, (LANE_CELL,)), levels=LEVELS)
    run_ngspice(deck)
    start = START_S
    data = read_wrdata(deck.parent / "noise_isf.dat")
    if data.ndim != 2 or data.shape[1] != 1 + len(ISF_COLUMNS):
        raise SimulationError(f"noise_isf.dat has {data.shape[1]} columns, expected {1 + len(ISF_COLUMNS)}")
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the kick run ends at {time[-1]:g} s, before {stop:g} s")
    columns = {name: data[:, 1 + k] for k, name in enumerate(ISF_COLUMNS)}
    response = kick_response(time, columns, kicks, charge, period_estimate, step_at, start)
    ring_hz, k_current = step_sensitivity(time, columns, kicks[0] - GUARD * period_estimate, step_at,
                                          STEP_CURRENT_A, start)
    voltages = cycle_voltages(time, columns, response["anchor_s"], response["period_s"], response["phase"],
                              kicks[0])
    keep = (time >= start) & (time <= kicks[0])
    response.update({
        "ring_hz": ring_hz,
        "k_current_hz_per_a": k_current,
        "ring_current_a": float(np.mean(np.abs(columns["starve_current"][keep]))),
        "vtop_v": float(np.mean(columns["vtop"][keep])),
        "voltages": voltages,
        "charge_c": charge,
    })
    return response


def check_sparse(log, name):
    if "Using SPARSE" not in log:
        raise SimulationError(f"{name}: the noise analysis did not run on the Sparse solver")


def run_points(corner, folder, voltages):
    """White and per-device flicker noise current into r0p at each kicked phase."""
    points = len(voltages["r0p"])
    if points != KICKS:
        raise MeasureError(f"the noise deck holds {KICKS} points, not {points}")
    lines = []
    for k in range(points):
        lines.append(f".param inp_{k + 1}={voltages['r3n'][k]:.6f} inn_{k + 1}={voltages['r3p'][k]:.6f} "
                     f"outp_{k + 1}={voltages['r0p'][k]:.6f} outn_{k + 1}={voltages['r0n'][k]:.6f} "
                     f"top_{k + 1}={voltages['vtop'][k]:.6f}")
    lines.append(f".include {POINTS_DECK}")
    deck = write_deck(Path(folder) / "points", "points", "ring node noise at the kicked phases", corner,
                      "\n".join(lines), cells=["ring_stage"])
    check_sparse(run_ngspice(deck), "points")
    frequency, totals, flicker = device_spectra(read_raw(deck.parent / "noise_points.raw"))
    white = np.zeros(points)
    flicker_at = {f: {device: np.zeros(points) for device in NODE_DEVICES} for f in FLICKER_HZ}
    for k in range(points):
        for device in NODE_DEVICES:
            key = f"n.xp{k + 1}.xstage.{device}"
            if key not in totals or key not in flicker:
                raise NoiseError(f"no noise of {key}")
            white[k] += at_frequency(frequency, totals[key] - flicker[key], WHITE_HZ)
            for f in FLICKER_HZ:
                flicker_at[f][device][k] = at_frequency(frequency, flicker[key], f)
    return white, flicker_at


def cell_spectra(totals, flicker, prefixes):
    names = [name for name in totals if any(f".{prefix}" in f".{name.partition('.')[2]}" for prefix in prefixes)]
    if not names:
        raise NoiseError(f"no devices under {', '.join(prefixes)}")
    total = sum(totals[name] for name in names)
    flick = sum(flicker.get(name, 0 * totals[name]) for name in names)
    return total, flick


def supply_white(frequency, total, flick, points=SUPPLY_WHITE_HZ):
    """White current noise (A^2/Hz) of a bias or DAC spectrum: the largest of total less flicker at POINTS."""
    return max(at_frequency(frequency, total - flick, point) for point in points)


def run_bias(corner, folder, band, fine, vtop):
    """Current noise of the replica bias and of the DAC into the ring's held supply."""
    lines = [f".param band={band} fine={fine} top={vtop:.6f}", f".include {BIAS_DECK}"]
    deck = write_deck(Path(folder) / "bias", "bias", "bias and DAC current noise into the ring supply", corner,
                      "\n".join(lines), cells=BIAS_CELL_NAMES)
    log = run_ngspice(deck)
    check_sparse(log, "bias")
    frequency, totals, flicker = device_spectra(read_raw(deck.parent / "noise_bias.raw"))
    result = {}
    for part, prefixes in (("dac", DAC_CELLS), ("bias", BIAS_CELLS)):
        total, flick = cell_spectra(totals, flicker, prefixes)
        white = supply_white(frequency, total, flick)
        coefficient, exponent = power_law(at_frequency(frequency, flick, FLICKER_HZ[0]),
                                          at_frequency(frequency, flick, FLICKER_HZ[1]), *FLICKER_HZ)
        result[part] = {"white_a2_per_hz": white, "flicker_a2_at_1hz": coefficient, "flicker_exponent": exponent}
    return result


def edge_kappa2(white, current):
    """Edge variance per second of running (s) of a stage whose output is charged by CURRENT with WHITE noise.

    A white current of single-sided PSD S over a stage delay t moves the edge by a variance S t / (2 I^2),
    so a window of length w that runs through w / t stages gathers S w / (2 I^2).
    """
    if not current > 0:
        raise NoiseError("the stage carries no current")
    return white / (2 * current ** 2)


def run_gated(corner, folder):
    """Jitter variance per second of window of the gated ring, from one stage held in each edge."""
    deck = write_deck(Path(folder) / "gated", "gated", "gated ring stage noise in its edges", corner,
                      f".include {GATED_DECK}", cells=["gated_ring", "schmitt_tap"])
    log = run_ngspice(deck)
    check_sparse(log, "gated")
    currents = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"^i\(v{edge}sense\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise SimulationError(f"gated: no current printed for the {edge} copy")
        currents[edge] = abs(float(match.group(1)))
    frequency, totals, flicker = device_spectra(read_raw(deck.parent / "noise_gated.raw"))
    kappa = []
    for edge in ("rise", "fall"):
        total, flick = cell_spectra(totals, flicker, (f"x{edge}.",))
        kappa.append(edge_kappa2(at_frequency(frequency, total - flick, WHITE_HZ), currents[edge]))
    return {"kappa2_s": float(np.mean(kappa)), "edge_current_a": currents}


def isf_summary(phases, isf):
    isf = np.asarray(isf, dtype=float)
    return {
        "isf_rms_ps_per_fc": math.sqrt(cycle_mean(phases, isf ** 2)) * 1e12 * 1e-15,
        "isf_dc_ps_per_fc": cycle_mean(phases, isf) * 1e12 * 1e-15,
        "isf_peak_ps_per_fc": float(np.max(np.abs(isf))) * 1e12 * 1e-15,
    }


def measure(corner, folder, workers=1, params=None, ratio=RATIO):
    """The noise parameters of the model at CORNER, in the band of RATIO, from the kick run and the noise
    decks in FOLDER."""
    if ratio not in RATIOS:
        raise NoiseError(f"N = {ratio!r} is not an output ratio")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_minutes()
    band, fine, codes_from = lock_codes_for(corner.name, params, ratio)
    with process_pool(min(2, workers)) as pool:
        gated_job = pool.submit(run_gated, corner, folder)
        kicked = run_isf(corner, folder, band, fine, period_estimate=1 / (ratio * F_REF_HZ))
        gated = gated_job.result()
    phases, isf = kicked["phase"], kicked["isf_s_per_c"]
    white, flicker_at = run_points(corner, folder, kicked["voltages"])
    white_rate, _ = ring_timing_noise(phases, isf, white, {})
    flicker_rates = [ring_timing_noise(phases, isf, np.zeros_like(white), flicker_at[f])[1] for f in FLICKER_HZ]
    flicker_coefficient, flicker_exponent = power_law(*flicker_rates, *FLICKER_HZ)
    supply = run_bias(corner, folder, band, fine, float(np.mean(kicked["voltages"]["vtop"])))
    result = {
        "corner": corner.name,
        "ratio_n": ratio,
        "band": band,
        "fine": fine,
        "codes_from": codes_from,
        "ring_hz": kicked["ring_hz"],
        "ring_current_a": kicked["ring_current_a"],
        "vtop_v": kicked["vtop_v"],
        "kick_charge_c": kicked["charge_c"],
        "kick_phase": [float(value) for value in phases],
        "isf_s_per_c": [float(value) for value in isf],
        "kick_residual_s": kicked["residual_s"],
        "node_white_a2_per_hz": [float(value) for value in white],
        "ring_white_rate_per_hz": white_rate,
        "ring_flicker_rate_at_1hz": flicker_coefficient,
        "ring_flicker_exponent": flicker_exponent,
        "k_current_hz_per_a": kicked["k_current_hz_per_a"],
        "supply_noise": supply,
        "gated_kappa2_s": gated["kappa2_s"],
        "gated_edge_current_a": gated["edge_current_a"],
    }
    result.update(isf_summary(phases, isf))
    result["noise_cpu_minutes"] = cpu_minutes() - start
    return result


FIGURES = ("ring_hz", "isf_rms_ps_per_fc", "isf_dc_ps_per_fc", "ring_white_rate_per_hz", "ring_flicker_rate_at_1hz",
           "ring_flicker_exponent", "k_current_hz_per_a", "gated_kappa2_s", "noise_cpu_minutes")


def main(argv):
    import argparse

    parser = argparse.ArgumentParser(description="ring, bias and gated ring noise at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--ratio", type=int, default=RATIO, help="output ratio N whose band is run")
    parser.add_argument("--params", help="model parameters whose tuning table gives the band and FINE")
    args = parser.parse_args(argv)
    corner = corner_named(args.corner)
    params = None
    if args.params:
        from model.params import ParameterError, load_params

        try:
            params = load_params(args.params)
        except (OSError, ParameterError) as error:
            print(f"noise bench: {error}", file=sys.stderr)
            return 2
        if params["corner"] != corner.name:
            print(f"noise bench: {args.params} is from {params['corner']}, not {corner.name}", file=sys.stderr)
            return 2
    try:
        count = workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    suffix = "" if args.ratio == RATIO else f"-n{args.ratio}"
    folder = Path(args.folder) if args.folder else ROOT / "build" / "runs" / f"noise-{corner.name}{suffix}"
    try:
        result = measure(corner, folder, count, params, args.ratio)
    except (SimulationError, MeasureError, NoiseError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    (folder / "noise.json").write_text(json.dumps(result, indent=1))
    print(f"noise_ratio = {result['ratio_n']}")
    print(f"noise_band = {result['band']}")
    print(f"noise_fine = {result['fine']}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
