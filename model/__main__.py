import sys

import numpy as np

from .loop import case_label, margin_cases
from .params import ParameterError, load_params
from .sequence import band_search_margin, cold_lock_time, relock_cases

COLD_LOCK_SEEDS = range(1, 9)


def figures(params):
    """Figures as (name, value, label) rows; the loop's figures and the relock once for each ratio and gain case."""
    rows = []
    for case in margin_cases(params):
        rows.append(("model_phase_margin_deg", case.phase_margin_deg, case.label))
        rows.append(("model_bandwidth_mhz", case.bandwidth_hz / 1e6, case.label))
    cold = max(cold_lock_time(params, np.random.default_rng(seed))[0] for seed in COLD_LOCK_SEEDS)
    margin = band_search_margin(params)
    rows.append(("model_cold_lock_us", cold * 1e6, f"N = {params['ratio_n']}, worst of {len(COLD_LOCK_SEEDS)} seeds"))
    for relock in relock_cases(params):
        start = "own lock codes" if relock["direction"] == "lock codes" else f"band step, FINE {relock['direction']}"
        worst = f"drift {relock['drift']:+.0%}, {start}"
        rows.append(("model_relock_ns", relock["time_s"] * 1e9,
                     f"{case_label(relock['ratio_n'], relock['gain_case'])}, worst trial at {worst}"))
    rows.append(("band_search_margin_pct", margin["margin_pct"], f"N = {margin['ratio_n']}, band {margin['band']}"))
    return rows


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    try:
        params = load_params(argv[0])
    except (OSError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    rows = figures(params)
    for name, value, _ in rows:
        print(f"{name} = {value:.6g}")
    print("cases, in the order printed:")
    for name, _, label in rows:
        print(f"  {name}: {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
