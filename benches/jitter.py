"""The noise bench: this commit's noise runs and the model's jitter at a recorded blocks run's loop figures."""

import argparse
import json
import os
import sys
import traceback
from pathlib import Path

from benches import noise
from benches.common import (ROOT, Corner, SimulationError, background_priority, corner_named, cpu_minutes, read_json,
                            workers)
from benches.run import Report, report_jitter, run_folder, source_revision
from model.params import ParameterError, validate

CASES = ROOT / "tests" / "cases"


def case_path(corner_name, cases=CASES):
    return Path(cases) / f"model_params_{corner_name}.json"


def load_case(path, corner_name):
    """The recorded parameter set at PATH, which must name its source and be of CORNER_NAME."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no recorded parameter set {path}")
    raw = read_json(path, ParameterError)
    if not isinstance(raw.get("source"), str) or not raw["source"].strip():
        raise ParameterError(f"{path}: no source naming the run it was generated from")
    params = validate(raw)
    if params["corner"] != corner_name:
        raise ParameterError(f"{path}: recorded at {params['corner']}, not at {corner_name}")
    return params


def jitter_report(params, measured, report):
    """Every ratio and gain case of the model's jitter, in total and by source, into REPORT."""
    estimate = (f"model estimate from this commit's noise runs (ISF from charge kicks, .noise at the cycle's "
                f"bias points, in the band of N = {measured['ratio_n']} at band {measured['band']}, "
                f"FINE {measured['fine']}, scaled to the others' carriers) with the tuning table, TDC LSB and "
                f"loop gains of a recorded blocks run ({params['source']}), integrated 10 kHz to 100 MHz")
    return report_jitter(report, params, measured, estimate)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.jitter", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corner when signoff does not set SIGNOFF_CORNER")
    parser.add_argument("--cases", default=str(CASES), help="folder of the recorded parameter sets")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_env() if "SIGNOFF_CORNER" in os.environ else corner_named(args.corner)
        count = workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    background_priority()
    report = Report()
    try:
        params = load_case(case_path(corner.name, args.cases), corner.name)
        folder = run_folder("noise", corner)
        measured = noise.measure(corner, folder / "noise", count, params=params)
        (folder / "noise.json").write_text(json.dumps(measured, indent=1))
        jitter_report(params, measured, report)
        report.add("noise_cpu_minutes", measured["noise_cpu_minutes"], "the noise runs")
    except (SimulationError, ValueError, KeyError, OSError) as error:
        report.print()
        traceback.print_exc()
        print(f"noise bench failed at corner {corner.name}: {error}", file=sys.stderr)
        return 1
    report.add("cpu_minutes", cpu_minutes(), "the noise bench and every simulation it started")
    results = {"corner": corner.name, "run": f"noise bench at {corner.name}, {source_revision()}",
               "figures": report.figures(), "runs": report.runs}
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    report.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
