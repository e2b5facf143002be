import sys

import numpy as np

from .loop import margins
from .params import ParameterError, load_params
from .sequence import band_search_margin, cold_lock_time, relock_worst

COLD_LOCK_SEEDS = range(1, 9)


def figures(params):
    loop = margins(params)["nominal"]
    cold = max(cold_lock_time(params, np.random.default_rng(seed))[0] for seed in COLD_LOCK_SEEDS)
    relock = relock_worst(params)["time_s"]
    return {
        "model_phase_margin_deg": loop.phase_margin_deg,
        "model_bandwidth_mhz": loop.bandwidth_hz / 1e6,
        "model_cold_lock_us": cold * 1e6,
        "model_relock_ns": relock * 1e9,
        "band_search_margin_pct": band_search_margin(params)["margin_pct"],
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    try:
        params = load_params(argv[0])
    except (OSError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
