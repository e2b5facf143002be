"""Divider bench: count, top frequency, release latency and power of spice/divider.sp."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.common import Corner, SimulationError, read_wrdata, run_ngspice, write_deck

LEAF_CELLS = ["tspc_prescaler", "static_counter", "retime_flop"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
RATIOS = (14, 15, 16, 17)
SEARCH_RATIOS = (14, 17)
CHECK_FREQUENCIES = (3.0e9, 4.25e9)
TOP_FREQUENCY = {"tt": 6.5e9, "ss": 5.0e9, "ff": 8.5e9}
POWER_FREQUENCY = 4.0e9
POWER_RATIO = 16
PERIODS = 6
SEARCH_STEPS = 4
SEARCH_CEILING = 2.0
EDGE = 15e-12
RAMP = 20e-12
SETTLE = 0.5e-9
MAX_STEP = 5e-12
FINE_STEP = 1e-12
WAVES = ["v(clk)", "v(div)", "v(div_run)", "i(vsupply)"]
CORNERS = {
    "tt": Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0),
    "ss_hot": Corner("ss_hot", "ss", 0.665, 105.0, 1.15, 1.15),
    "ff_cold": Corner("ff_cold", "ff", 0.735, -20.0, 0.85, 0.85),
}


def divider_cells():
    """Leaf cells and kit cells that a divider deck needs, spice/divider.sp included."""
    return LEAF_CELLS + KIT_CELLS


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    return values


def _edge_times(values, name, least=0):
    values = _series(values, name)
    if values.size < least:
        raise ValueError(f"{name} has {values.size} edges, {least} needed")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} does not increase")
    return values


def edges(time, wave, level, rising=True):
    """Times where WAVE crosses LEVEL in one direction, interpolated linearly between samples."""
    time = _series(time, "time")
    wave = _series(wave, "wave")
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be of equal length, two samples at least")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_counts(clk_edges, div_edges):
    """Rising clk edges in (div[k], div[k + 1]] for every DIV period."""
    clk_edges = _edge_times(clk_edges, "clk edges", 2)
    div_edges = _edge_times(div_edges, "div edges")
    if div_edges.size and (div_edges[0] < clk_edges[0] or div_edges[-1] > clk_edges[-1]):
        raise ValueError("div edges lie outside the clk record")
    after = np.searchsorted(clk_edges, div_edges, side="right")
    return np.diff(after)


def period_ratios(clk_edges, div_edges):
    """Each DIV period in units of the mean clk period across it."""
    clk_edges = _edge_times(clk_edges, "clk edges", 2)
    div_edges = _edge_times(div_edges, "div edges")
    clk_period = np.interp(div_edges, clk_edges[1:], np.diff(clk_edges))
    return np.diff(div_edges) / (0.5 * (clk_period[:-1] + clk_period[1:]))


def exact_periods(clk_edges, div_edges, ratio):
    """The longest run of consecutive DIV periods that hold exactly RATIO clk periods."""
    if int(ratio) != ratio or ratio < 2:
        raise ValueError(f"ratio {ratio} is not a divide ratio")
    counts = clock_counts(clk_edges, div_edges)
    ratios = period_ratios(clk_edges, div_edges)
    good = (counts == ratio) & (np.abs(ratios - ratio) < 0.5)
    longest = run = 0
    for ok in good:
        run = run + 1 if ok else 0
        longest = max(longest, run)
    return longest


def count_exact(clk_edges, div_edges, ratio, periods=PERIODS):
    """True when at least PERIODS consecutive DIV periods equal RATIO clk periods."""
    return exact_periods(clk_edges, div_edges, ratio) >= periods


def release_latency(run_time, clk_edges, div_edges):
    """Clk rising edges and seconds from the release to the first DIV rising edge after it."""
    if not math.isfinite(run_time):
        raise ValueError("release time is not finite")
    clk_edges = _edge_times(clk_edges, "clk edges", 2)
    div_edges = _edge_times(div_edges, "div edges")
    later = div_edges[div_edges > run_time]
    if later.size == 0:
        raise ValueError("no DIV edge after the release")
    if run_time < clk_edges[0] or later[0] > clk_edges[-1]:
        raise ValueError("release or first DIV edge lies outside the clk record")
    cycles = int(np.count_nonzero((clk_edges > run_time) & (clk_edges <= later[0])))
    return cycles, float(later[0] - run_time)


def high_times(rising, falling):
    """Time from each DIV rising edge to the next falling edge."""
    rising = _edge_times(rising, "rising edges", 1)
    falling = _edge_times(falling, "falling edges")
    index = np.searchsorted(falling, rising, side="right")
    if np.any(index >= falling.size):
        rising, index = rising[index < falling.size], index[index < falling.size]
    return falling[index] - rising


def average_power(time, current, vdd, start, stop):
    """Mean of VDD times the current drawn from the supply over [START, STOP]."""
    time = _series(time, "time")
    current = _series(current, "current")
    if time.shape != current.shape:
        raise ValueError("time and current must be of equal length")
    if not (vdd > 0 and stop > start and time[0] <= start and stop <= time[-1]):
        raise ValueError("power window lies outside the record or the supply is not positive")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return vdd * float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))) / (stop - start)


def _release_time(period):
    return (math.ceil(max(SETTLE, 4 * period) / period) + 0.5) * period


def deck_body(name, frequency, ratio, periods, max_step):
    """Sources, loads and analysis around one divider; the deck's waves go to NAME.txt."""
    period = 1.0 / frequency
    release = _release_time(period)
    stop = release + (periods * ratio + 10) * period
    bits = ratio - 14
    lines = [
        f".param period={period:.6g} release={release:.6g} edge={EDGE:g} ramp={RAMP:g}",
        "",
        "* supplies, the divider's own measured",
        "vsupply vdd 0 pwl(0 0 {ramp} {vdd})",
        "vbench vbench 0 pwl(0 0 {ramp} {vdd})",
        "",
        "* clock as from the CMOS phase buffer",
        "vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})",
        "xclk1 0 vbench clk_src clk_mid INVx2_ASAP7_75t_R",
        "xclk2 0 vbench clk_mid clk INVx2_ASAP7_75t_R",
        "",
        "* logic bits, inverted at the source",
        "vrun run_src 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)",
        "xrun 0 vbench run_src div_run INVx1_ASAP7_75t_R",
    ]
    for bit in range(2):
        level = "0" if bits >> bit & 1 else "{vdd}"
        lines += [
            f"vratio{bit} ratio{bit}_src 0 pwl(0 0 {{ramp}} {level})",
            f"xratio{bit} 0 vbench ratio{bit}_src ratio{bit} INVx1_ASAP7_75t_R",
        ]
    lines += [
        "",
        "xdiv vdd 0 clk div_run ratio0 ratio1 div divider",
        "",
        "* PFD flop clock and routes",
        "xpfd 0 vbench div 0 pfd_qn DFFHQNx1_ASAP7_75t_R",
        "cclk clk 0 {1f*wire*cscale}",
        "cdiv div 0 {1f*wire*cscale}",
        "crun div_run 0 {1f*wire*cscale}",
        "cratio0 ratio0 0 {1f*wire*cscale}",
        "cratio1 ratio1 0 {1f*wire*cscale}",
        "",
        "* the combined operating point does not converge, so the deck powers up from zero with div_run low",
        "* KLU, because the default solver stalls on the 10 uohm shorts that signoff's kit netlists still carry",
        ".option method=trap klu",
        f".tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g} uic",
        ".control",
        "run",
        f"wrdata {name}.txt {' '.join(WAVES)}",
        ".endc",
    ]
    return "\n".join(lines), release, stop


def _stalled(deck):
    log = Path(deck).with_suffix(".log")
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def simulate(corner, folder, name, frequency, ratio, periods=PERIODS, max_step=None):
    """One release of the divider at FREQUENCY and RATIO; returns its waves, the release time and the step."""
    period = 1.0 / frequency

    # count runs take at most a fiftieth of a clk period and 5 ps; against a 1 ps step this moved
    # DIV edges by under 0.4 ps at 4.25 GHz
    steps = [max_step] if max_step else [min(period / 50, MAX_STEP), FINE_STEP]
    title = f"divider {ratio} at {frequency / 1e9:.4g} GHz"
    for attempt, step in enumerate(steps):
        body, release, stop = deck_body(name, frequency, ratio, periods, step)
        deck = write_deck(folder, name, title, corner, body, cells=divider_cells(), levels=["divider.sp"])
        try:
            run_ngspice(deck)
            break
        except SimulationError:
            # a stall in a kit cell's parasitic network depends on the step sequence, so it is run once more at 1 ps
            if attempt + 1 == len(steps) or not _stalled(deck):
                raise
    data = read_wrdata(Path(folder) / f"{name}.txt")
    if data.shape[1] != 2 * len(WAVES):
        raise SimulationError(f"{name}.txt has {data.shape[1]} columns, {2 * len(WAVES)} expected")
    time = data[:, 0]
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    waves = {key: data[:, 2 * k + 1] for k, key in enumerate(WAVES)}
    return time, waves, release, step


def analyse(time, waves, release, ratio, vdd):
    """Count, latency and DIV shape of one run."""
    half = vdd / 2
    clk = edges(time, waves["v(clk)"], half)
    run_edges = edges(time, waves["v(div_run)"], half)
    if run_edges.size != 1:
        raise SimulationError(f"div_run rose {run_edges.size} times")
    run_time = float(run_edges[0])
    settled = (time > release - 0.25e-9) & (time < run_time)
    low_before = bool(np.all(waves["v(div)"][settled] < 0.1 * vdd))
    rising = edges(time, waves["v(div)"], half)
    rising = rising[rising > run_time]
    falling = edges(time, waves["v(div)"], half, rising=False)
    falling = falling[falling > run_time]
    result = {
        "exact": False,
        "exact_periods": 0,
        "low_before_release": low_before,
        "latency_cycles": None,
        "latency_ps": None,
        "high_ps_min": None,
    }
    if rising.size == 0:
        return result
    cycles, latency = release_latency(run_time, clk, rising)
    longest = exact_periods(clk, rising, ratio)
    highs = high_times(rising, falling)
    result.update(
        exact=low_before and longest >= PERIODS,
        exact_periods=longest,
        latency_cycles=cycles,
        latency_ps=latency * 1e12,
        high_ps_min=float(highs.min()) * 1e12 if highs.size else None,
    )
    return result


def check(corner, folder, frequency, ratio, periods=PERIODS, max_step=None):
    name = f"count_n{ratio}_{frequency / 1e6:.0f}mhz"
    time, waves, release, step = simulate(corner, folder, name, frequency, ratio, periods, max_step)
    result = analyse(time, waves, release, ratio, corner.vdd)
    result["max_step_ps"] = step * 1e12
    return result


def power_run(corner, folder):
    """Release latency and supply power at 4 GHz with N = 16, with a 1 ps step."""
    name = f"power_n{POWER_RATIO}_{POWER_FREQUENCY / 1e6:.0f}mhz"
    time, waves, release, _ = simulate(corner, folder, name, POWER_FREQUENCY, POWER_RATIO, 3, FINE_STEP)
    result = analyse(time, waves, release, POWER_RATIO, corner.vdd)
    rising = edges(time, waves["v(div)"], corner.vdd / 2)
    rising = rising[rising > release]
    if rising.size < 3:
        raise SimulationError(f"{name}: {rising.size} DIV edges, three needed for the power window")
    current = -waves["i(vsupply)"]
    result["power_uw"] = average_power(time, current, corner.vdd, rising[0], rising[-1]) * 1e6
    result["exact"] = bool(np.all(clock_counts(edges(time, waves["v(clk)"], corner.vdd / 2), rising) == POWER_RATIO))
    return result


def search_top(corner, folder, ratio, passed, f_max_hz, steps=SEARCH_STEPS):
    """Bisection between the highest listed passing frequency and SEARCH_CEILING times f_max_hz."""
    if not passed:
        return {"top_ghz": None, "ceiling": False, "steps": []}
    low, high = max(passed), SEARCH_CEILING * f_max_hz
    tried = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        ok = check(corner, folder, middle, ratio)["exact"]
        tried.append((middle / 1e9, ok))
        if ok:
            low = middle
        else:
            high = middle
    ceiling = all(ok for _, ok in tried)
    return {"top_ghz": low / 1e9, "ceiling": ceiling, "steps": tried}


def measure_divider(corner, folder, workers=2, f_max_hz=None, search_ratios=SEARCH_RATIOS):
    """Count checks for N = 14..17 at 3.0, 4.25 GHz and f_max_hz, top-frequency searches, latency and power."""
    folder = Path(folder)
    f_max_hz = f_max_hz or TOP_FREQUENCY[corner.process]
    frequencies = (*CHECK_FREQUENCIES, f_max_hz)
    jobs = [(ratio, frequency) for ratio in RATIOS for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        power = pool.submit(power_run, corner, folder)
        checks = {job: pool.submit(check, corner, folder, job[1], job[0]) for job in jobs}
        checks = {job: future.result() for job, future in checks.items()}
        passed = {ratio: [f for f in frequencies if checks[(ratio, f)]["exact"]] for ratio in search_ratios}
        searches = {ratio: pool.submit(search_top, corner, folder, ratio, passed[ratio], f_max_hz)
                    for ratio in search_ratios}
        searches = {ratio: future.result() for ratio, future in searches.items()}
        power = power.result()
    result = {"corner": corner.name, "f_max_ghz": f_max_hz / 1e9, "ratios": {}}
    for ratio in RATIOS:
        entry = {f"{f / 1e9:g}": checks[(ratio, f)] for f in frequencies}
        result["ratios"][ratio] = {"checks": entry, "search": searches.get(ratio)}
    result["latency_cycles"] = power["latency_cycles"]
    result["latency_ps"] = power["latency_ps"]
    result["power_uw"] = power["power_uw"]
    result["power_run_exact"] = power["exact"]
    result["all_exact"] = all(c["exact"] for c in checks.values()) and power["exact"]
    highs = [c["high_ps_min"] for c in checks.values() if c["high_ps_min"] is not None]
    result["high_ps_min"] = min(highs) if highs else None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider bench")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="named corner; default from SIGNOFF_* variables")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--f-max", type=float, help="highest frequency asked, Hz")
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner] if args.corner else Corner.from_env()
    result = measure_divider(corner, args.folder, args.workers, args.f_max)
    print(json.dumps(result, indent=1))
    for ratio in SEARCH_RATIOS:
        search = result["ratios"][ratio]["search"]
        print(f"divider_top_n{ratio}_ghz = {search['top_ghz'] if search['top_ghz'] is not None else 'nan'}")
        print(f"divider_top_n{ratio}_at_ceiling = {int(search['ceiling'])}")
    print(f"divider_high_ps_min = {result['high_ps_min'] if result['high_ps_min'] is not None else 'nan'}")
    print(f"divider_latency_cycles = {result['latency_cycles']}")
    print(f"divider_latency_ps = {result['latency_ps']:.4g}")
    print(f"divider_power_uw = {result['power_uw']:.4g}")
    print(f"divider_count_failures = {sum(not c['exact'] for r in result['ratios'].values() for c in r['checks'].values())}")
    return 0 if result["all_exact"] else 1


if __name__ == "__main__":
    sys.exit(main())
