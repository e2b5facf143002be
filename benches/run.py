"""Bench script of ishlock, as the blocks bench or the loop bench."""

import dataclasses
import json
import os
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import cosim, dco, divider, loop, noise, tdc, wake
from benches import loop_measure as measure
from benches.common import ROOT, Corner, SimulationError, background_priority, corner_named, cpu_minutes, workers
from benches.dco import dco_cells
from benches.tdc import tdc_cells
from model import loop as model_loop
from model import noise as model_noise
from model.params import validate
from model.sequence import band_search_margin, cold_lock_time, relock_cases
from model.settle import aligned_response

RATIO = 2
SETTLE_CYCLES = 44
START_ERROR_S = 200e-12
STEP_CYCLES = 7
STEP_S = 60e-12
# the alignment run reads the TDC in its windows for the offset; slow edge 2 is the first acting
# reading, and the cycle before it runs with the phases gated, so the lock is judged from edge 3
ALIGN_CYCLES = 5
ALIGN_WINDOWS = 3
LOCKED_FROM = 3
START_WINDOWS = 2
SKEW_LIMIT_S = 5e-12
# both step runs step after three locked readings; the held run holds the spur's periods
STEP_EDGE = 5
HELD_EDGES = 12
SPUR_DELAY_S = 2e-9
COLD_LOCK_SEEDS = range(1, 9)
LOOP_PROBE_BANDS = range(0, 32, 4)
# the loop bench starts from preset codes and never wakes from standby, so it takes the wake wait's own
# length, which the model checks against; the blocks bench measures the wake time at each corner
LOOP_WAKE_CYCLES = 1


def source_revision():
    """The commit the run was made from, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {commit}" + (" with local changes" if changed else "")


def run_folder(mode, corner):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "runs" / f"{mode}-{corner.name}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def all_cells():
    """Leaf cells of the IP; the loop's decks drive it through the project's own buffers, so no kit cell."""
    names = []
    for cell in dco_cells() + divider.divider_cells() + tdc_cells() + ["lane_input", "bit_buffer"]:
        if cell not in names and not cell.endswith("_ASAP7_75t_R"):
            names.append(cell)
    return names


def gains():
    """Kp and Ki of the logic's register defaults, as the model takes them."""
    from model.registers import reset_gains

    return reset_gains()


def model_params(corner, rows, trim, wake_s):
    """The model's parameters from the DCO's tuning rows (band, then FINE 0, 256 and 511), the TDC's trim
    and the wake-up time."""
    kp, ki = gains()
    return {
        "corner": corner.name,
        "f_ref_hz": loop.F_REF,
        "ratio_n": 14 + RATIO,
        "band_freq_hz": [[float(value) for value in row] for row in rows],
        "tdc_lsb_s": trim["lsb_ps"] * 1e-12,
        "n_ref": trim["n_ref"],
        "kp": kp,
        "ki": ki,
        "target_units": cosim.PRESETS["target"][1],
        "delay_cycles": 1.5,
        "wake_s": wake_s,
    }


class Report:
    """Figures printed as `name = value`, each with the run that made it; a name may hold several values."""

    def __init__(self):
        self.values = []
        self.runs = {}

    def add(self, name, value, run):
        self.values.append((name, float(value)))
        self.runs.setdefault(name, run)

    def figures(self):
        return {name: value for name, value in self.values}

    def print(self, stream=None):
        stream = sys.stdout if stream is None else stream
        for name, value in self.values:
            print(f"{name} = {value:.6g}", file=stream)
        print("runs:", file=stream)
        for name, run in self.runs.items():
            print(f"  {name}: {run}", file=stream)


JITTER_CASES = "N = 14 to 17 in turn, each with its loop gain nominal, -25 % and +25 %"


def report_jitter(report, params, measured, estimate):
    """Every ratio and gain case of the model's jitter, in total and by source, into REPORT."""
    results = model_noise.jitter_cases(params, measured)
    if not results:
        raise SimulationError("the model gave no jitter case")
    for case in results:
        report.add("model_jitter_ps", case.result["total"], f"{estimate}, {JITTER_CASES}")
        for source in model_noise.SOURCES:
            report.add(f"model_jitter_{source}_ps", case.result[source], f"{estimate}, by source, {JITTER_CASES}")
    return results


def model_figures(corner, folder, dco_table, trim, wake_s, report):
    params = validate(model_params(corner, dco_table, trim, wake_s))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    fitted = "model fitted to this corner's DCO tuning runs, TDC trim and wake-up run"
    cases = ("each N at its lock codes, loop gain scaled by the band search's DCO-gain measurement, "
             "nominal and ±25 % about it")
    for case in model_loop.margin_cases(params):
        report.add("model_phase_margin_deg", case.phase_margin_deg, f"{fitted}, {cases}")
        report.add("model_bandwidth_mhz", case.bandwidth_hz / 1e6, f"{fitted}, {cases}")
    cold = [cold_lock_time(params, np.random.default_rng(seed))[0] for seed in COLD_LOCK_SEEDS]
    report.add("model_cold_lock_us", max(cold) * 1e6, f"{fitted}, worst of {len(cold)} seeds")
    relocks = ("N = 14 to 17 in turn, each with its loop gain nominal, -25 % and +25 %, the worst of 200 trials "
               "about a band step and 24 from that N's own lock codes")
    for case in relock_cases(params):
        report.add("model_relock_ns", case["time_s"] * 1e9, f"{fitted}, {relocks}")
    report.add("band_search_margin_pct", band_search_margin(params)["margin_pct"], fitted)
    return params


def divider_counts(corner, folder, table, report):
    """The divider at the band table's slowest and fastest frequency, RATIO stepped through 14 to 17 in each run."""
    result = divider.check_table(corner, folder / "divider", table)
    (folder / "divider.json").write_text(json.dumps(result, indent=1))
    name = ("divider count runs on schematic transistors through the divider clock buffer, at dco_low_ghz and "
            f"dco_high_ghz with the ring's swing there, {divider.SETTLE_PERIODS} periods skipped after the release "
            f"and each RATIO change, {divider.COUNT_PERIODS} counted")
    report.add("divider_count_errors", result["count_errors"], name)
    report.add("divider_cpu_minutes", result["cpu_seconds"] / 60, name)


def blocks(corner, folder, report):
    """Both ends of every band and the middles that the ratios use, the TDC's trim, the wake-up run, then
    the model, the noise runs at its lock codes and the model's jitter."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(tdc.measure_trim, corner, folder / "tdc", 1)
        table = dco.measure_bands(corner, folder / "dco", workers())
        trim = trim_job.result()
    tuning = "DCO tuning runs, schematic transistors, FINE 0 and 511 of every band and 256 of the bands in use"
    for name in ("dco_low_ghz", "dco_high_ghz", "band_overlap_pct", "fine_margin_pct"):
        report.add(name, table[name], tuning)
    divider_counts(corner, folder, table, report)
    report.add("tdc_lsb_ps", trim["lsb_ps"], "TDC trim run, schematic transistors")
    report.add("tdc_n_ref", trim["n_ref"], "TDC trim run, schematic transistors")

    # a band whose middle was not run is taken as straight between its ends
    rows = [[low, mid if np.isfinite(mid) else (low + high) / 2, high] for low, mid, high in table["freq_hz"]]
    draft = validate(model_params(corner, rows, trim, 0.0))
    band, fine = model_loop.lock_codes(draft, draft["ratio_n"])
    woken = wake.measure(corner, folder / "wake", band=int(band), fine=int(round(fine)))
    wake_run = f"wake-up run from standby, schematic transistors, band {woken['band']}"
    report.add("wake_ns", woken["wake_s"] * 1e9, wake_run)
    report.add("wake_gate_kick_mv", woken["gate_kick_v"] * 1e3, wake_run)
    report.add("standby_uw", woken["standby_w"] * 1e6, wake_run + ", DCO and bias only")
    params = model_figures(corner, folder, rows, trim, woken["wake_s"], report)

    measured = noise.measure(corner, folder / "noise", workers(), params=params)
    (folder / "noise.json").write_text(json.dumps(measured, indent=1))
    estimate = ("model estimate from simulated sensitivities and device noise (ISF from charge kicks, .noise at "
                f"the cycle's bias points, in the band of N = {measured['ratio_n']} and scaled to the others' "
                "carriers), loop gain scaled by the band search, integrated 10 kHz to 100 MHz")
    report_jitter(report, params, measured, estimate)
    return {"dco_freq_hz": [[float(value) for value in row] for row in table["freq_hz"]]}


def band_for_target(probe, target):
    """The band whose FINE 256 lies nearest TARGET, interpolated in log frequency between probed bands
    (0 is the fastest band)."""
    bands = np.array([point["band"] for point in probe], dtype=float)
    logs = np.log([point["freq_hz"] for point in probe])
    order = np.argsort(bands)
    bands, logs = bands[order], logs[order]
    if np.any(np.diff(logs) >= 0):
        raise SimulationError("probed bands do not slow down with the band number")
    estimate = np.interp(-np.log(target), -logs, bands)
    return int(np.clip(round(float(estimate)), 0, 31))


def loop_start(corner, folder, recorded):
    """The band that holds N times the reference, its three points, and the TDC's trim.

    The band comes from the RECORDED start where there is one, and from a probe of every fourth band
    otherwise; either way the band's own three points must hold N times the reference, or the
    neighbouring band is tried. Both long runs wait for these runs, so they take twice the bench's
    worker count for their few minutes.
    """
    target = (14 + RATIO) * loop.F_REF
    probe_workers = 2 * workers()
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(tdc.measure_trim, corner, folder / "tdc", 1)
        if recorded is not None:
            band = recorded.band
        else:
            probe = dco.tuning_points(corner, folder / "dco_probe", [(band, 256) for band in LOOP_PROBE_BANDS],
                                      probe_workers)
            band = band_for_target(probe, target)
        for attempt in range(3):
            points = dco.tuning_points(corner, folder / f"dco_band{attempt}", [(band, fine) for fine in dco.FINE_CODES],
                                       min(probe_workers, len(dco.FINE_CODES)))
            row = [point["freq_hz"] for point in sorted(points, key=lambda point: point["fine"])]
            if row[0] <= target <= row[2]:
                break
            band = band + 1 if target < row[0] else band - 1
            if not 0 <= band <= 31:
                raise SimulationError(f"no band holds {target / 1e9:g} GHz")
        else:
            raise SimulationError(f"three bands tried and none holds {target / 1e9:g} GHz")
        trim = trim_job.result()
    # the band in use alone, as band 0 of the model's table
    params = validate(model_params(corner, [row], trim, LOOP_WAKE_CYCLES * loop.T_REF), whole_table=False)
    _, fine = model_loop.lock_codes(params, params["ratio_n"])
    start = loop.LoopStart(band=band, fine=int(round(fine)), ratio=params["ratio_n"],
                           n_ref=int(round(trim["n_ref"])), t_target_s=model_loop.t_target(params))
    return start, row, params


def settling(corner, folder, start, row, params, report, results):
    run = loop.settle_run(folder / "settle", corner, start, row, START_ERROR_S, SETTLE_CYCLES, all_cells())
    errors = run["phase_error_s"]
    name = ("settling run: transistor TDC and reference path, co-simulated logic, behavioural oscillator "
            "and divider fitted to this corner's DCO runs")
    # The logic holds its target in the TDC's own units, so the pin skew it holds is the target less
    # the TDC's offset, read from every window of the run against the skew at its pins.
    offset = measure.window_offset(run["window_s"], run["window_stages"], params["tdc_lsb_s"])
    report.add("tdc_offset_ps", offset * 1e12, name + ", TDC reading less pin skew over every window")
    report.add("lock_error_ps", measure.lock_error(errors + offset) * 1e12,
               name + ", last 16 cycles, from the skew the logic holds")
    report.add("settle_cpu_minutes", run["cpu_seconds"] / 60, name)
    params = validate({**params, "tdc_offset_s": offset}, whole_table=False)
    aligned = aligned_response(params, errors, 0, start.fine, 0)
    report.add("model_error_pct", aligned.model_error_pct,
               "model against the settling run from the first reading the logic acts on, 40 cycles")
    results["settle_phase_error_s"] = [float(value) for value in errors]
    results["model_phase_error_s"] = [float(value) for value in aligned.model_s]
    results["settle_fine"] = [int(value) for value in run["fine"]]


def alignment(corner, folder, start, row, recorded, report, results):
    """The alignment runs: the ring gated and running, the TDC's offset and the shift of REF.

    A run of ALIGN_CYCLES measures the ring with the phases gated and running, and reads the TDC's
    state and count on REF's falling edges as the logic does. It runs at the preset FINE with REF
    unmoved, or, from a RECORDED start in the same band, at the recorded FINE and step with REF
    placed by the recorded shift. Where fewer than ALIGN_WINDOWS windows were opened by REF, the
    baseline window lay more than PLACED_TOLERANCE_S from the held skew or the first acting one more
    than DRIFT_TOLERANCE_S from the baseline one, FINE moves by the band's slope and a second run,
    with REF placed from the first, reads the TDC again near the skew it holds. The first window's DIV edge gives the
    shift of REF, from the second slow edge on, that starts the loop at the held skew, the target
    less the TDC's offset.
    """
    cells = all_cells()
    vdd = corner.vdd
    name = "alignment run on schematic transistors (whole IP)"
    placed = recorded is not None and recorded.band == start.band
    placed_shift = recorded.shift_s if placed else 0.0
    moved = None
    if placed:
        start = dataclasses.replace(start, fine=recorded.fine)
        moved = np.zeros(ALIGN_CYCLES)
        moved[1:] += placed_shift
        moved[2:] -= recorded.advance_s
    _, slow, time, columns, _, cpu, settings = loop.cycles_run(folder / "align", "align", corner, start,
                                                              ALIGN_CYCLES, moved, cells,
                                                              recorded.settings if placed else None)
    loop.check_tdc_start(time, columns, vdd)
    read = loop.tdc_windows(time, columns, vdd)
    windows, stages = list(read["window_s"]), list(read["window_stages"])
    gated, running = loop.ring_frequencies(time, columns, vdd)
    report.add("ph_gate_shift_pct", 100 * (gated / running - 1),
               name + ", same codes, ring with the phases gated and running")
    advance = loop.unloaded_advance(gated, running)
    results["align_ring_hz"] = running
    results["align_gated_ring_hz"] = gated
    results["unloaded_advance_s"] = advance
    fine = loop.fine_for(row, start.fine, running, start.ratio * loop.F_REF)

    def held_skew():
        offset = measure.window_offset(windows, stages, start.tdc_lsb_s, least=ALIGN_WINDOWS)
        return offset, start.t_target_s - offset

    # REF placed at the target as far as the first run tells
    guess = start.t_target_s - (held_skew()[0] if len(windows) >= ALIGN_WINDOWS else 0.0)
    residue = loop.alignment_shift(time, columns, vdd, slow, guess)
    div = measure.crossings(time, columns["div"], vdd / 2)
    starts = measure.skew_offsets(loop.slow_edges(time, columns, vdd, slow)[1: START_WINDOWS + 1],
                                  div[div > slow[0] + loop.T_REF / 2], guess)
    runs = 1
    if loop.alignment_holds(starts, len(windows), ALIGN_WINDOWS):
        offset, held = held_skew()
        shift = placed_shift + residue
    else:
        # then the residue measured at the FINE the ring needs
        runs = 2
        first = placed_shift + residue
        start = dataclasses.replace(start, fine=fine)
        shifts = np.zeros(ALIGN_CYCLES)
        shifts[1:] += first
        shifts[2:] -= advance
        _, slow, time, columns, _, spent, _ = loop.cycles_run(folder / "realign", "align", corner, start,
                                                              ALIGN_CYCLES, shifts, cells, settings)
        cpu += spent
        loop.check_tdc_start(time, columns, vdd)
        read = loop.tdc_windows(time, columns, vdd)
        windows += list(read["window_s"])
        stages += list(read["window_stages"])
        offset, held = held_skew()
        shift = first + loop.alignment_shift(time, columns, vdd, slow, held)
    report.add("transistor_fine_preset", start.fine, name + (f", started from the recorded start ({recorded.source})"
                                                             if placed else ", started at the model's preset"))
    report.add("transistor_tdc_offset_ps", offset * 1e12, name + f", TDC reading less pin skew over {len(windows)} "
               "windows")
    results["alignment_shift_s"] = shift
    results["held_skew_s"] = held
    return start, held, shift, advance, settings, cpu, runs


def locked_run(corner, folder, start, moved, name, settings):
    """One run of the whole IP from the locked start with REF at the shifts MOVED; its waveforms."""
    total = moved.size
    _, slow, time, columns, _, cpu, settings = loop.cycles_run(folder / name, "cycles", corner, start, total, moved,
                                                               all_cells(), settings)
    vdd = corner.vdd
    loop.check_tdc_start(time, columns, vdd)
    ref = loop.slow_edges(time, columns, vdd, slow)
    if ref.size != total:
        raise SimulationError(f"{ref.size} buffered REF edges of {total}")
    div = measure.crossings(time, columns["div"], vdd / 2)
    div = div[div > slow[0] + loop.T_REF / 2]
    return {"name": name, "time": time, "columns": columns, "slow": slow, "ref": ref, "div": div, "cpu": cpu,
            "settings": settings}


def start_error(run, held):
    """Largest |DIV - REF less the held skew| in the baseline window and the first acting one, which the
    bench places; from there on the skew is the loop's own."""
    placed = measure.skew_offsets(run["ref"][1: START_WINDOWS + 1], run["div"], held)
    return float(np.max(np.abs(placed)))


def judge_locked(run, start, held, vdd, step_edge=None):
    """The locked run's figures against the held skew HELD; a start more than SKEW_LIMIT_S from it fails."""
    name, time, columns, ref, div = run["name"], run["time"], run["columns"], run["ref"], run["div"]
    total = ref.size
    placed = start_error(run, held)
    if placed > SKEW_LIMIT_S:
        raise SimulationError(f"{name} run started {placed * 1e12:.1f} ps from the held skew "
                              f"{held * 1e12:.1f} ps (limit {SKEW_LIMIT_S * 1e12:g} ps)")
    # the skew wanders by about a TDC LSB as the loop holds its reading, so its largest departure
    # before the step is printed and not judged here
    locked = measure.skew_offsets(ref[1: step_edge if step_edge is not None else total], div, held)

    # DCO cycles in each REF period from the aligned edge on, and DIV - REF at the end
    dco_edges = measure.crossings(time, columns["divclk"], vdd / 2)
    cycles = measure.cycle_counts(dco_edges, ref[1:])
    end_skew = measure.end_skew(div, ref[-1], held, loop.T_REF)
    count = measure.count_error(cycles, start.ratio, end_skew, held, 1 / (start.ratio * loop.F_REF))

    # FINE that each reading leaves, half a period after the next REF edge: samples[k] follows the
    # reading at slow edge k + 1
    samples = ref[2:] + loop.T_REF / 2
    samples = samples[samples < time[-1]]
    fine = loop.codes_per_cycle(time, columns, vdd, samples)
    # the baseline reading is the first difference, from the reset state, and moves nothing
    if fine.size == 0 or fine[0] != start.fine:
        raise SimulationError(f"FINE left the baseline reading at {fine[:1]}, not its preset {start.fine}")
    judged = {**run, "fine": fine, "start_skew": placed, "locked_skew": float(np.max(np.abs(locked))),
              "cycles": cycles, "end_skew": end_skew, "count_error": count}
    if step_edge is not None:
        before = fine[LOCKED_FROM - 1: step_edge - 1]
        after = fine[step_edge - 1: step_edge - 1 + STEP_CYCLES]
        if before.size < 2 or after.size != STEP_CYCLES:
            raise SimulationError(f"FINE sampled in {fine.size} cycles, too few for the step")
        judged["sign_errors"] = measure.sign_errors(after, np.mean(before), run["sign"])
    return judged


def locked_shifts(shift, advance):
    """REF's shifts for the locked runs: SHIFT from the second slow edge on, less ADVANCE from the third."""
    shifts = np.zeros(max(HELD_EDGES, STEP_EDGE + STEP_CYCLES + 1))
    shifts[1:] += shift
    shifts[2:] -= advance
    return shifts


def locked_runs(corner, folder, start, shifts, settings):
    """The held run and the two step runs side by side from the same locked start: the held one keeps lock
    for HELD_EDGES slow edges, the DIV-late one steps REF early by STEP_S at STEP_EDGE, the DIV-early one
    steps it late."""
    total = STEP_EDGE + STEP_CYCLES + 1
    plans = [("held", shifts[:HELD_EDGES].copy(), 0)]
    for sign in (+1, -1):
        moved = np.array(shifts[:total], dtype=float)
        moved[STEP_EDGE:] -= sign * STEP_S
        plans.append(("late" if sign > 0 else "early", moved, sign))
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(locked_run, corner, folder, start, moved, name, settings) for name, moved, _ in plans]
        runs = [job.result() for job in jobs]
    for run, (_, _, sign) in zip(runs, plans):
        run["sign"] = sign
    return runs


def held_alignment(corner, start, held_run):
    """The held run read as the alignment run: the ring gated and running, the TDC's offset over its
    windows, the held skew, and REF's residue at the first window."""
    time, columns, vdd = held_run["time"], held_run["columns"], corner.vdd
    read = loop.tdc_windows(time, columns, vdd)
    if read["window_s"].size < ALIGN_WINDOWS:
        raise SimulationError(f"the held run read {read['window_s'].size} windows, fewer than {ALIGN_WINDOWS}")
    offset = measure.window_offset(read["window_s"], read["window_stages"], start.tdc_lsb_s, least=ALIGN_WINDOWS)
    held = start.t_target_s - offset
    gated, running = loop.ring_frequencies(time, columns, vdd)
    residue = loop.alignment_shift(time, columns, vdd, held_run["slow"], held)
    return {"offset": offset, "held": held, "gated": gated, "running": running, "residue": residue,
            "windows": int(read["window_s"].size)}


def transistor_cycles(corner, folder, start, row, params, recorded, report, results):
    """Reference cycles of the whole IP on transistors, started in lock: held, stepped late and stepped early.

    From a RECORDED start in the band in use the three runs start at once, at its FINE, step and REF
    placement, and the held run is read as the alignment run: the TDC's offset over its windows gives
    the held skew, against which every run's start is judged. Where a run starts more than
    SKEW_LIMIT_S from it, or no start is recorded, the alignment runs place REF and the three runs
    start again from there. The held one keeps lock for SPUR_PERIODS periods or more, from 2 ns after
    PH_EN, for the spur; the DIV-late one steps REF early by STEP_S after three locked readings, the
    DIV-early one steps it late.
    """
    start = dataclasses.replace(start, tdc_lsb_s=params["tdc_lsb_s"])
    name = "reference cycles on schematic transistors alone (whole IP, logic co-simulated), started in lock"
    vdd = corner.vdd
    runs, cpu_align, alignments, missed = None, 0.0, 0, np.inf
    if recorded is not None and recorded.band == start.band:
        placed = dataclasses.replace(start, fine=recorded.fine)
        tried = locked_runs(corner, folder, placed, locked_shifts(recorded.shift_s, recorded.advance_s),
                            recorded.settings)
        # a start that no longer fits the circuit may leave too few windows or no DIV edge near the
        # held skew, and is aligned again like one that misses the limit
        try:
            found = held_alignment(corner, placed, tried[0])
            missed = max(start_error(run, found["held"]) for run in tried)
            why = f"put a locked run {missed * 1e12:.1f} ps from the held skew"
        except SimulationError as error:
            missed, why = np.inf, f"could not be read ({error})"
        if missed <= SKEW_LIMIT_S:
            runs, start, held = tried, placed, found["held"]
            settings = tried[0]["settings"]
            offset = found["offset"]
            how = f"the held run, started from the recorded start ({recorded.source})"
            report.add("ph_gate_shift_pct", 100 * (found["gated"] / found["running"] - 1),
                       f"{name}, {how}, same codes, ring with the phases gated and running")
            results["align_ring_hz"] = found["running"]
            results["align_gated_ring_hz"] = found["gated"]
            # the placement the locked runs ran at, which the next recorded start keeps, and what the held
            # run read of it: the baseline window's residue and the ring's advance over its own span
            results["unloaded_advance_s"] = recorded.advance_s
            results["alignment_shift_s"] = recorded.shift_s
            results["held_run_residue_s"] = found["residue"]
            results["held_run_advance_s"] = loop.unloaded_advance(found["gated"], found["running"])
            results["held_skew_s"] = held
            report.add("transistor_fine_preset", start.fine, f"{name}, {how}")
            report.add("transistor_tdc_offset_ps", offset * 1e12, f"{name}, {how}, TDC reading less pin skew over "
                       f"{found['windows']} windows")
        else:
            cpu_align += sum(run["cpu"] for run in tried)
            print(f"the recorded start at {corner.name} {why}: aligning again", file=sys.stderr, flush=True)
    if runs is None:
        # the first alignment run keeps a recorded start that missed by no more than a TDC LSB
        near = recorded if missed <= loop.PLACED_TOLERANCE_S else None
        start, held, shift, advance, settings, spent, alignments = alignment(corner, folder / "align", start, row,
                                                                            near, report, results)
        cpu_align += spent
        runs = locked_runs(corner, folder / "placed", start, locked_shifts(shift, advance), settings)
    report.add("alignment_runs", alignments, "alignment runs of the whole IP before the locked runs; none where the "
               "recorded start placed them within the start limit")
    results["cycles_settings"] = [settings[0], settings[1]]
    held_run, *steps = [judge_locked(run, start, held, vdd, STEP_EDGE if run["sign"] else None) for run in runs]
    report.add("transistor_cpu_minutes", (cpu_align + held_run["cpu"] + sum(run["cpu"] for run in steps)) / 60,
               name + ", the held and both step runs with the alignment runs")
    for run in [held_run] + steps:
        if run is held_run:
            label = f"{name}, held for {HELD_EDGES - 1} REF periods"
        else:
            label = f"{name}, DIV-{run['name']} step of {STEP_S * 1e12:g} ps"
        report.add("start_skew_error_ps", run["start_skew"] * 1e12, label + ", largest |DIV - REF less the held "
                   "skew| in the baseline window and the first acting one")
        report.add("locked_skew_drift_ps", run["locked_skew"] * 1e12, label + ", largest |DIV - REF less the held "
                   "skew| from the baseline window to the step or the end")
        report.add("count_error", run["count_error"], label + ", DCO cycles per buffered REF period and "
                   "cumulative, DIV - REF at the end")
        if run is not held_run:
            report.add("sign_errors", run["sign_errors"], label)
        results[f"transistor_fine_{run['name']}"] = [int(value) for value in run["fine"]]
        results[f"transistor_cycles_{run['name']}"] = [float(value) for value in run["cycles"]]
        results[f"transistor_end_skew_{run['name']}_s"] = float(run["end_skew"])

    # spur and power over the locked periods of the held run
    time, columns, ref = held_run["time"], held_run["columns"], held_run["ref"]
    half = vdd / 2
    enabled = measure.crossings(time, columns["ph_en"], half)
    if enabled.size == 0:
        raise SimulationError("ph_en never rose in the held run")
    first = int(np.argmax(ref >= enabled[0] + SPUR_DELAY_S))
    if ref[first] < enabled[0] + SPUR_DELAY_S or first + measure.SPUR_PERIODS > HELD_EDGES - 1:
        raise SimulationError("fewer than eight locked REF periods after PH_EN in the held run")
    locked_refs = ref[first: first + measure.SPUR_PERIODS + 1]
    ph0 = measure.crossings(time, columns["ph0"], half)
    window = ph0[ph0 >= locked_refs[0]][: measure.SPUR_PERIODS * start.ratio + 1]
    spur, resolution = measure.spur_dbc(window, loop.F_REF, start.ratio)
    label = (f"{name}, {measure.SPUR_PERIODS} locked REF periods of the held run from "
             f"{SPUR_DELAY_S * 1e9:g} ns after PH_EN")
    report.add("ref_spur_dbc", spur, label + ", trend removed, averaged over REF periods")
    report.add("ref_spur_resolution_db", resolution, label + ", standard error of the averaged component")
    # active power counts the logic too, whose synthesised netlist does not exist yet
    report.add("analog_power_mw", measure.average_power(time, columns["supply"], vdd, locked_refs[0],
                                                       locked_refs[-1]) * 1e3, label)
    supply = columns["vdd"][(time >= locked_refs[0]) & (time <= locked_refs[-1])]
    results["supply_ripple_mv"] = float(1e3 * (np.max(supply) - np.min(supply)))


def main(argv):
    if len(argv) not in (1, 3) or argv[0] not in ("blocks", "loop") or len(argv) == 3 and argv[1] != "--corner":
        print("usage: python3 -m benches.run blocks|loop [--corner NAME]", file=sys.stderr)
        return 2
    mode = argv[0]
    if "SIGNOFF_CORNER" in os.environ:
        corner = Corner.from_env()
    else:
        try:
            corner = corner_named(argv[2] if len(argv) == 3 else "tt")
        except ValueError as error:
            print(error, file=sys.stderr)
            return 2
    try:
        workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    # the loop bench's chain of runs sets the sign-off's wall time, so the blocks bench yields to it
    if mode == "blocks":
        background_priority()
    folder = run_folder(mode, corner)
    report = Report()
    results = {"corner": corner.name, "run": f"{mode} bench at {corner.name}, {source_revision()}"}
    try:
        cosim.build_logic()
        if mode == "blocks":
            results.update(blocks(corner, folder, report))
        else:
            recorded = loop.RecordedStart.read(corner.name)
            if recorded is None:
                print(f"no recorded loop start at {corner.name}: the bands are probed and REF placed by a "
                      "second alignment run", file=sys.stderr)
            start, row, params = loop_start(corner, folder, recorded)
            report.add("loop_band", start.band, ("recorded start's band" if recorded is not None
                                                 else "DCO probe at FINE 256") + ", its FINE 0 and 511 holding N "
                       "times the reference, or the next band tried")
            report.add("loop_fine_preset", start.fine, "model lock codes of the band in use")
            with ThreadPoolExecutor(max_workers=2) as pool:
                jobs = [pool.submit(settling, corner, folder, start, row, params, report, results),
                        pool.submit(transistor_cycles, corner, folder, start, row, params, recorded, report,
                                    results)]
                for job in jobs:
                    job.result()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        report.print()
        traceback.print_exc()
        print(f"{mode} bench failed at corner {corner.name}: {error}", file=sys.stderr)
        return 1
    report.add("cpu_minutes", cpu_minutes(), f"the {mode} bench and every simulation it started")
    results["figures"] = report.figures()
    results["runs"] = report.runs
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    report.print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
