"""Bench script of ishlock: `python3 -m benches.run blocks` or `python3 -m benches.run loop`.

Every figure is printed as `name = value`; the lines after `runs:` say which run made each one.
"""

import json
import os
import sys
import time as clock
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import cosim, loop
from benches import loop_measure as measure
from benches.common import ROOT, Corner, SimulationError
from benches import dco, tdc
from benches.dco import dco_cells
from benches.divider import divider_cells
from benches.tdc import tdc_cells
from model import loop as model_loop
from model.params import validate
from model.sequence import band_search_margin, cold_lock_time, relock_worst
from model.settle import model_error_pct, settle

RATIO = 2
SETTLE_CYCLES = 75
START_ERROR_S = 200e-12
LOCKED_CYCLES = 4
STEP_CYCLES = 10
STEP_S = 60e-12
ALIGN_CYCLES = 7
COLD_LOCK_SEEDS = range(1, 9)
LOOP_PROBE_BANDS = range(4, 16, 2)
# bias and ring start within 20 ns in the DCO's start-up runs; no wake-up bench exists yet
WAKE_S = 20e-9


def workers():
    return max(1, int(os.environ.get("ISHLOCK_WORKERS", "3")))


def run_folder(mode, corner):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "runs" / f"{mode}-{corner.name}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def all_cells():
    names = []
    for cell in dco_cells() + divider_cells() + tdc_cells() + ["lane_input", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]:
        if cell not in names:
            names.append(cell)
    return names


def gains():
    """Kp and Ki of the logic's register defaults, as the model takes them."""
    defaults = {name: entry[1] for name, entry in cosim.PRESETS.items()}
    shift = lambda value: 2.0 ** -value if value else 0.0
    return shift(defaults["kp_a"]) + shift(defaults["kp_b"]), shift(defaults["ki_c"]) + shift(defaults["ki_d"])


def model_params(corner, rows, trim):
    """The model's parameters from the DCO's tuning rows (band, then FINE 0, 256 and 511) and the TDC's trim."""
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
        "wake_s": WAKE_S,
    }


def short_runs():
    """Run lengths that fit the bench time: 1.6 ns of DCO after start-up at a 2 ps step, one trim window."""
    dco.RUN_S = 1.6e-9
    dco.MAX_STEP = "2p"
    tdc.TRIM_WINDOWS = 1
    tdc.TRIM_RUNS = 1


def model_figures(corner, folder, dco_table, trim, figures, runs):
    params = validate(model_params(corner, dco_table, trim))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    margin = model_loop.margins(params)
    figures["model_phase_margin_deg"] = min(entry.phase_margin_deg for entry in margin.values())
    figures["model_bandwidth_mhz"] = margin["nominal"].bandwidth_hz / 1e6
    figures["model_bandwidth_low_mhz"] = margin["low"].bandwidth_hz / 1e6
    figures["model_bandwidth_high_mhz"] = margin["high"].bandwidth_hz / 1e6
    cold = [cold_lock_time(params, np.random.default_rng(seed))[0] for seed in COLD_LOCK_SEEDS]
    figures["model_cold_lock_us"] = max(cold) * 1e6
    figures["model_relock_ns"] = relock_worst(params)["time_s"] * 1e9
    figures["band_search_margin_pct"] = band_search_margin(params)["margin_pct"]
    for name in ("model_phase_margin_deg", "model_bandwidth_mhz", "model_bandwidth_low_mhz",
                 "model_bandwidth_high_mhz", "model_cold_lock_us", "model_relock_ns", "band_search_margin_pct"):
        runs[name] = "model fitted to this corner's DCO tuning table and TDC trim"
    return params


def blocks(corner, folder, figures, runs):
    """Every band at FINE 0, 256 and 511, the TDC's trim, then the model fitted to them."""
    count = workers()
    points = [(band, fine) for band in range(dco.BANDS) for fine in dco.FINE_CODES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        tdc_job = pool.submit(tdc.measure_trim, corner, folder / "tdc", 1)
        tuning = dco.tuning_points(corner, folder / "dco", points, max(1, count - 1))
        trim = tdc_job.result()
    table = dco.tuning_summary(tuning, corner)

    figures["dco_low_ghz"] = table["dco_low_ghz"]
    figures["dco_high_ghz"] = table["dco_high_ghz"]
    figures["band_overlap_pct"] = table["band_overlap_pct"]
    figures["fine_margin_pct"] = table["fine_margin_pct"]
    for name in ("dco_low_ghz", "dco_high_ghz", "band_overlap_pct", "fine_margin_pct"):
        runs[name] = "DCO tuning runs, schematic transistors, every band at FINE 0, 256 and 511"
    figures["tdc_lsb_ps"] = trim["lsb_ps"]
    figures["tdc_n_ref"] = trim["n_ref"]
    figures["tdc_ring_cycles"] = trim["max_ring_cycles"]
    for name in ("tdc_lsb_ps", "tdc_n_ref", "tdc_ring_cycles"):
        runs[name] = "TDC trim run, schematic transistors, one trim window"
    params = model_figures(corner, folder, table["freq_hz"], trim, figures, runs)
    return params, table


def loop_codes(corner, folder):
    """The band nearest N times the reference at FINE 256, from a few bands, and its three points."""
    count = workers()
    target = (14 + RATIO) * loop.F_REF
    probe = dco.tuning_points(corner, folder / "dco_probe", [(band, 256) for band in LOOP_PROBE_BANDS], count)
    nearest = min(probe, key=lambda point: abs(np.log(point["freq_hz"] / target)))["band"]
    points = dco.tuning_points(corner, folder / "dco_band", [(nearest, fine) for fine in dco.FINE_CODES], count)
    return nearest, [point["freq_hz"] for point in sorted(points, key=lambda point: point["fine"])]


def loop_runs(corner, folder, figures, runs, results):
    """The settling run from the lock codes with START_ERROR_S of phase error, and the model from the same start."""
    cells = all_cells()
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(tdc.measure_trim, corner, folder / "tdc", 1)
        band, band_row = loop_codes(corner, folder)
        trim = trim_job.result()
    # the band in use alone, as band 0 of the model's table
    params = model_params(corner, [band_row], trim)
    _, fine = model_loop.lock_codes(params, params["ratio_n"])
    fine = int(round(fine))
    t_target = model_loop.t_target(params)
    presets = {"band": band, "fine": fine, "ratio": RATIO, "n_ref": int(round(trim["n_ref"])), "release": 2}
    figures["loop_band"] = band
    figures["loop_fine_preset"] = fine

    settle_run = loop.run_settle(folder / "settle", corner, presets, band_row, START_ERROR_S, t_target,
                                 SETTLE_CYCLES, cells)
    errors = settle_run["phase_error_s"]
    figures["lock_error_ps"] = measure.lock_error(errors) * 1e12
    runs["lock_error_ps"] = ("settling run: transistor TDC and reference buffer, co-simulated logic, "
                             "behavioural oscillator and divider fitted to this corner's DCO runs")
    figures["settle_run_s"] = settle_run["seconds"]

    trace = settle(params, errors[0], len(errors), 0, fine, fine)
    results["settle_phase_error_s"] = [float(value) for value in errors]
    results["model_phase_error_s"] = [float(value) for value in trace.phase_error_s]
    results["settle_fine"] = [int(value) for value in settle_run["fine"]]
    cycles = min(40, len(errors))
    figures["model_error_pct"] = model_error_pct(trace.phase_error_s[:cycles], errors[:cycles])
    runs["model_error_pct"] = "model against the settling run, the same start, first 40 cycles"
    return params, band, int(settle_run["fine"][-1]), t_target


def transistor_runs(corner, folder, params, band, fine, t_target, figures, runs):
    """Reference cycles of the whole IP on transistors, started in lock, with a phase step of REF.

    A short run first finds where the divider's first edges fall; the long run then moves REF by
    that much from the divider's release on, so the loop starts in lock.
    """
    cells = all_cells()
    presets = {"band": band, "fine": fine, "ratio": RATIO, "n_ref": int(round(params["n_ref"])), "release": 2}
    ratio_n = params["ratio_n"]
    half = corner.vdd / 2

    fast, slow = loop.ref_schedule(ALIGN_CYCLES)
    time, columns, seconds = loop.run_transistors(folder / "align", "align", corner, presets, fast, slow, cells)
    offset, div = loop.lock_alignment(time, columns, corner.vdd, t_target)
    figures["align_run_s"] = seconds

    total = int(np.searchsorted(slow, div[0])) + 1 + LOCKED_CYCLES + STEP_CYCLES
    fast, slow = loop.ref_schedule(total)
    aligned = slow > div[0] - loop.T_REF / 2
    first = int(np.nonzero(aligned)[0][0])
    step_index = first + LOCKED_CYCLES + 1
    shifts = np.where(aligned, offset, 0.0)
    shifts[step_index:] -= STEP_S
    fast, slow = loop.ref_schedule(total, shifts)
    time, columns, seconds = loop.run_transistors(folder / "cycles", "cycles", corner, presets, fast, slow, cells)
    figures["transistor_run_s"] = seconds

    ref = measure.crossings(time, columns["xip.refb"], half)
    ref = ref[ref > slow[0] - loop.T_REF / 2]
    div = measure.crossings(time, columns["xip.div"], half)
    dco_edges = measure.crossings(time, columns["xip.divclk"], half)
    figures["count_error"] = measure.count_error(measure.cycle_counts(dco_edges, div), ratio_n)

    step_ref = int(np.searchsorted(ref, slow[step_index] - loop.T_REF / 4))
    locked_refs = ref[(ref > div[0]) & (ref < ref[step_ref])]
    ph0 = measure.crossings(time, columns["ph0"], half)
    window = ph0[(ph0 >= locked_refs[0]) & (ph0 <= locked_refs[-1])]
    window = window[: (window.size - 1) // ratio_n * ratio_n + 1]
    figures["ref_spur_dbc"] = measure.spur_dbc(window, loop.F_REF, ratio_n)
    figures["active_power_mw"] = measure.average_power(time, columns["supply"], corner.vdd,
                                                       locked_refs[0], locked_refs[-1]) * 1e3

    samples = ref + loop.T_REF / 2
    fine_codes = loop.codes_per_cycle(time, {port: columns[f"xip.{port}"] for port in loop.CODE_PORTS},
                                      corner.vdd, samples[samples < time[-1]])
    fine_locked = np.mean(fine_codes[step_ref - LOCKED_CYCLES + 1: step_ref])
    after = fine_codes[step_ref + 1: step_ref + 1 + STEP_CYCLES]
    figures["sign_errors"] = measure.sign_errors(after, fine_locked, +1)
    for name in ("count_error", "ref_spur_dbc", "active_power_mw", "sign_errors"):
        runs[name] = "reference cycles on schematic transistors alone (whole IP, logic co-simulated), started in lock"


def main(argv):
    if len(argv) != 1 or argv[0] not in ("blocks", "loop"):
        print("usage: python3 -m benches.run blocks|loop", file=sys.stderr)
        return 2
    mode = argv[0]
    corner = Corner.from_env()
    folder = run_folder(mode, corner)
    figures, runs = {}, {}
    results = {"corner": corner.name, "run": f"{mode} bench at {corner.name}"}
    started = clock.time()
    try:
        cosim.build_logic()
        short_runs()
        if mode == "blocks":
            params, table = blocks(corner, folder, figures, runs)
            results["dco_freq_hz"] = [[float(value) for value in row] for row in table["freq_hz"]]
        else:
            params, band, fine, t_target = loop_runs(corner, folder, figures, runs, results)
            transistor_runs(corner, folder, params, band, fine, t_target, figures, runs)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        traceback.print_exc()
        print(f"{mode} bench failed at corner {corner.name}: {error}", file=sys.stderr)
        return 1
    figures[f"{mode}_bench_s"] = clock.time() - started
    results["figures"] = figures
    results["runs"] = runs
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("runs:")
    for name, run in runs.items():
        print(f"  {name}: {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
