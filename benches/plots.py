"""Plots of a bench run: DCO tuning curves and the lock transient."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FINE_POINTS = (0, 256, 511)


def tuning_curves(results, out):
    table = np.asarray(results["dco_freq_hz"], dtype=float) / 1e9
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band, row in enumerate(table):
        measured = np.isfinite(row)
        axis.plot(np.asarray(FINE_POINTS)[measured], row[measured], color=plt.cm.viridis(band / len(table)), lw=1)
    for target in (3.5, 3.75, 4.0, 4.25):
        axis.axhline(target, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("FINE")
    axis.set_ylabel("DCO frequency (GHz)")
    axis.set_title(f"DCO bands 0 to 31 at {results['corner']}\n{results['run']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def held_skew_errors(results):
    """Settling run and model phase errors in ps against the skew the logic holds (target less TDC offset)."""
    figures = results.get("figures", {})
    if "tdc_offset_ps" not in figures:
        raise ValueError("the run printed no tdc_offset_ps, so the skew the logic holds is unknown")
    offset = float(figures["tdc_offset_ps"])
    transistor = np.asarray(results["settle_phase_error_s"], dtype=float) * 1e12 + offset
    model = np.asarray(results["model_phase_error_s"], dtype=float) * 1e12 + offset
    return transistor, model


def lock_transient(results, out):
    transistor, model = held_skew_errors(results)
    cycles = np.arange(transistor.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(cycles, transistor, ".-", lw=1, label="settling run (transistor TDC, behavioural DCO and divider)")
    top.plot(cycles[: model.size], model[: transistor.size], lw=1, label="model, same start")
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("error from the held skew (ps)")
    top.legend(fontsize=7)
    fine = np.asarray(results["settle_fine"])[: transistor.size]
    bottom.step(np.arange(fine.size), fine, where="post", lw=1)
    bottom.set_ylabel("FINE")
    bottom.set_xlabel("reference cycle")
    top.set_title(f"Lock transient at {results['corner']}\n{results['run']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m benches.plots RUN_FOLDER [RUN_FOLDER ...] OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[-1])
    out.mkdir(parents=True, exist_ok=True)
    for folder in argv[:-1]:
        path = Path(folder, "results.json")
        if not path.is_file():
            print(f"no results in {folder}; run its bench first", file=sys.stderr)
            return 1
        results = json.loads(path.read_text())
        try:
            if "dco_freq_hz" in results:
                tuning_curves(results, out / "tuning_curves.png")
            if "settle_phase_error_s" in results:
                lock_transient(results, out / "lock_transient.png")
        except (KeyError, ValueError) as error:
            print(f"{folder}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
