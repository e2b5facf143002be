"""Bench script of ishlock, as the blocks bench or the loop bench."""

import dataclasses
import json
import os
import subprocess
import sys
import time as clock
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import cosim, dco, divider, loop, noise, tdc, wake
from benches import loop_measure as measure
from benches.common import ROOT, Corner, SimulationError, corner_named, cpu_minutes, workers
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
LOCKED_CYCLES = 3
STEP_CYCLES = 7
STEP_S = 60e-12
COLD_LOCK_SEEDS = range(1, 9)
LOOP_PROBE_BANDS = range(0, 32, 4)
# At ff_cold the whole IP stalls at the default charge tolerance and runs at 5e-16, which puts its
# transistor cycles near 65 CPU-minutes, so there they run outside the sign-off
# (make loop CORNER=ff_cold) and their rows stand open at that corner.
TRANSISTOR_CORNERS = ("tt", "ss_hot")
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

    def print(self, stream=sys.stdout):
        for name, value in self.values:
            print(f"{name} = {value:.6g}", file=stream)
        print("runs:", file=stream)
        for name, run in self.runs.items():
            print(f"  {name}: {run}", file=stream)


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
    cases = "N = 14 to 17 in turn, each with its loop gain nominal, -25 % and +25 %"
    for case in model_noise.jitter_cases(params, measured):
        report.add("model_jitter_ps", case.result["total"], f"{estimate}, {cases}")
        for source in model_noise.SOURCES:
            report.add(f"model_jitter_{source}_ps", case.result[source], f"{estimate}, by source, {cases}")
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


def loop_start(corner, folder):
    """The band that holds N times the reference, its three points, and the TDC's trim.

    Both long runs wait for this probe, so it takes twice the bench's worker count for its few
    minutes: the sign-off's wall time is the loop bench's at tt.
    """
    target = (14 + RATIO) * loop.F_REF
    probe_workers = 2 * workers()
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(tdc.measure_trim, corner, folder / "tdc", 1)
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


def transistor_cycles(corner, folder, start, row, report, results):
    """Reference cycles of the whole IP on transistors, started in lock, with a phase step of REF.

    A short run measures the ring at the preset FINE; where it is off N times the reference by more
    than a LSB, FINE moves by the band's slope and the short run is repeated. Its first window's DIV
    edge gives the shift of REF, from the second slow edge on, that starts the loop in lock. The
    long run then steps REF early by STEP_S after LOCKED_CYCLES acting readings.
    """
    cells = all_cells()
    target = start.ratio * loop.F_REF
    cpu_align = 0.0
    # the first run goes on past PH_EN to measure the ring with its load; the second only places REF
    for attempt, slow_cycles in (("align", 3), ("realign", 2)):
        _, slow, time, columns, _, cpu, options = loop.cycles_run(folder / attempt, "align", corner, start,
                                                                  slow_cycles, None, cells)
        cpu_align += cpu
        if attempt == "realign":
            break
        measured = loop.ring_frequency(time, columns, corner.vdd)
        advance = loop.unloaded_advance(time, columns, corner.vdd)
        fine = loop.fine_for(row, start.fine, measured, target)
        results["align_ring_hz"] = measured
        results["unloaded_advance_s"] = advance
        if fine == start.fine:
            break
        start = dataclasses.replace(start, fine=fine)
    report.add("transistor_fine_preset", start.fine, "alignment runs on schematic transistors (whole IP)")
    shift = loop.alignment_shift(time, columns, corner.vdd, slow, start.t_target_s)

    # REF follows DIV through the one cycle that the ring runs unloaded, so the loop starts at its target
    total = 2 + LOCKED_CYCLES + STEP_CYCLES + 1
    step_edge = 2 + LOCKED_CYCLES
    shifts = np.zeros(total)
    shifts[1:] += shift
    shifts[2:] -= advance
    shifts[step_edge:] -= STEP_S
    # the long run keeps the alignment run's options, so the DCO's phase at the release is the same
    fast, slow, time, columns, _, cpu, _ = loop.cycles_run(folder / "cycles", "cycles", corner, start, total,
                                                           shifts, cells, options)
    half = corner.vdd / 2
    name = "reference cycles on schematic transistors alone (whole IP, logic co-simulated), started in lock"
    report.add("transistor_cpu_minutes", (cpu + cpu_align) / 60, name + ", with the alignment run")

    ref = measure.crossings(time, columns["refb"], half)
    div = measure.crossings(time, columns["div"], half)
    dco_edges = measure.crossings(time, columns["divclk"], half)
    # the divider's first edge after its release comes a few DCO cycles in, so counting starts after it
    div = div[div > slow[0] + loop.T_REF / 2]
    report.add("count_error", measure.count_error(measure.cycle_counts(dco_edges, div), start.ratio), name)

    # FINE that each reading leaves, half a period after the next REF edge
    ref = ref[ref > slow[0] - loop.FAST_PERIOD / 2]
    samples = ref[2:] + loop.T_REF / 2
    samples = samples[samples < time[-1]]
    fine = loop.codes_per_cycle(time, columns, corner.vdd, samples)
    # samples[k] follows the reading at slow edge k + 1; readings up to step_edge - 1 are locked
    locked = fine[1: step_edge - 1]
    after = fine[step_edge - 1: step_edge - 1 + STEP_CYCLES]
    if locked.size != LOCKED_CYCLES or after.size != STEP_CYCLES:
        raise SimulationError(f"FINE sampled in {fine.size} cycles, too few for the step")
    report.add("sign_errors", measure.sign_errors(after, np.mean(locked), +1), name)

    # the phases run from the first acting reading, and the REF step moves the ring only from the
    # FINE update after it, so PH0 is in lock from the second slow edge to the stepped one
    locked_refs = ref[2: step_edge + 1]
    ph0 = measure.crossings(time, columns["ph0"], half)
    window = ph0[(ph0 >= locked_refs[0]) & (ph0 <= locked_refs[-1])]
    window = window[: (window.size - 1) // start.ratio * start.ratio + 1]
    # a spur that cannot be measured is left unprinted, so its row alone fails and the others stand
    try:
        report.add("ref_spur_dbc", measure.spur_dbc(window, loop.F_REF, start.ratio), name + ", locked cycles")
    except measure.MeasureError as error:
        print(f"ref_spur_dbc not measured: {error}", file=sys.stderr)
    # active power counts the logic too, whose synthesised netlist does not exist yet
    report.add("analog_power_mw", measure.average_power(time, columns["supply"], corner.vdd, locked_refs[0],
                                                       locked_refs[-1]) * 1e3, name + ", locked cycles")
    results["transistor_fine"] = [int(value) for value in fine]
    results["alignment_shift_s"] = shift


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
    folder = run_folder(mode, corner)
    report = Report()
    results = {"corner": corner.name, "run": f"{mode} bench at {corner.name}, {source_revision()}"}
    try:
        cosim.build_logic()
        if mode == "blocks":
            results.update(blocks(corner, folder, report))
        else:
            start, row, params = loop_start(corner, folder)
            report.add("loop_band", start.band, "DCO probe at FINE 256")
            report.add("loop_fine_preset", start.fine, "model lock codes of the probed band")
            with ThreadPoolExecutor(max_workers=2) as pool:
                jobs = [pool.submit(settling, corner, folder, start, row, params, report, results)]
                if corner.name in TRANSISTOR_CORNERS or "SIGNOFF_DIR" not in os.environ:
                    jobs.append(pool.submit(transistor_cycles, corner, folder, start, row, report, results))
                else:
                    print(f"transistor cycles not run at {corner.name} in the sign-off", file=sys.stderr)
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
