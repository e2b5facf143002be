"""Jitter by source at each corner and the output's phase noise by source, from the noise bench and the model."""

import argparse
import json
import sys
from pathlib import Path

from benches.common import ROOT
from model import noise as phase_noise
from model.params import ParameterError, load_params

PLOT = ROOT / "doc" / "phase_noise.png"
LABEL = "model estimate from simulated sensitivities and device noise"
STYLES = {
    "ring": ("ring", "tab:blue", "-"),
    "tdc": ("TDC", "tab:orange", "-"),
    "dac": ("DAC and bias", "tab:green", "-"),
    "reference": ("reference", "tab:purple", "-"),
    "total": ("total", "black", "--"),
}


def worst_case(cases):
    """The jitter case with the largest total jitter."""
    if not cases:
        raise phase_noise.NoiseError("no jitter cases")
    return max(cases, key=lambda case: case.result["total"])


def corner_jitter(params, noise):
    """Every gain case's result and the worst one by total."""
    cases = phase_noise.jitter_cases(params, noise)
    return cases, worst_case(cases)


def print_figures(corner, noise, cases, stream=sys.stdout):
    print(f"{corner}: band {noise['band']} FINE {noise['fine']} ({noise['codes_from']}), "
          f"ring {noise['ring_hz'] / 1e9:.4f} GHz", file=stream)
    print(f"{corner}: noise_cpu_minutes = {noise['noise_cpu_minutes']:.3f}", file=stream)
    for n, name, result in cases:
        sources = ", ".join(f"{source} {result[source]:.3f}" for source in phase_noise.SOURCES)
        parts = ", ".join(f"{part} {value:.3f}" for part, value in result["parts"].items())
        print(f"{corner}, N = {n}, loop gain {name}: model_jitter_ps = {result['total']:.3f} ({sources}; {parts})",
              file=stream)


def draw(panels, path=PLOT):
    """One panel a corner: (title, result) pairs, each result from model.noise.jitter."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 3.9), sharey=True, squeeze=False)
    for axis, (title, result) in zip(axes[0], panels):
        frequency = result["frequency_hz"]
        for source, (name, colour, line) in STYLES.items():
            axis.semilogx(frequency, phase_noise.dbc_per_hz(result["phase_psd"][source]), color=colour,
                          linestyle=line, linewidth=1.2, label=f"{name}, {result[source]:.2f} ps")
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(*phase_noise.BAND_HZ)
        axis.set_ylim(-170, -70)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0][0].set_ylabel("L(f) at the output (dBc/Hz)")
    figure.suptitle(f"ishlock phase noise by source, 10 kHz to 100 MHz: {LABEL}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description="jitter by source from noise bench results and model parameters")
    parser.add_argument("--run", nargs=2, action="append", metavar=("NOISE_JSON", "PARAMS_JSON"), required=True,
                        help="the noise bench's noise.json and the model parameters of the same corner")
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    panels = []
    for noise_path, params_path in args.run:
        try:
            noise = json.loads(Path(noise_path).read_text())
            params = load_params(params_path)
            cases, (worst_n, worst_name, worst) = corner_jitter(params, noise)
        except (OSError, json.JSONDecodeError, ParameterError, phase_noise.NoiseError, KeyError) as error:
            print(f"noise_plot: {noise_path}: {error}", file=sys.stderr)
            return 1
        if noise.get("corner") != params["corner"]:
            print(f"noise_plot: {noise_path} is from {noise.get('corner')}, the parameters from {params['corner']}",
                  file=sys.stderr)
            return 1
        print_figures(params["corner"], noise, cases)
        run = Path(noise_path).parent.name
        panels.append((f"{params['corner']}, run {run}, N = {worst_n}, loop gain {worst_name}\n"
                       f"band {noise['band']} FINE {noise['fine']}, total {worst['total']:.2f} ps rms", worst))
    print(f"plot: {draw(panels, Path(args.plot))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
