"""Self-checking bench of the logic around a plant with the model's parameters, and the reset test."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.common import ROOT, SimulationError, cpu_minutes, read_json, workers
from model.params import BANDS, FINE_POINTS, ParameterError, validate

TOP = "tb_calibration"
TESTBENCH = ("tb/plant.sv", "tb/tb_calibration.sv")
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "logic_plant_tt.json"
PLANT_KEY = "ph_gate_shift"
SHIFT_LIMIT = 0.1
FIGURES = ("failures", "cases", "unknown_outputs")

CASE_LINE = re.compile(r"^case (\w+) (pass|fail: (.+))$")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


@dataclass
class Result:
    failures: int = 0
    cases: int = 0
    unknown_outputs: int = 0
    passed: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)


def parse_output(text):
    """Figures and case verdicts of one vvp run; anything missing, repeated or garbled raises."""
    figures = {}
    result = Result()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise SimulationError(f"line {number}: case line not understood: {line!r}")
            name, verdict, reason = match.groups()
            if name in result.failed or name in result.passed:
                raise SimulationError(f"line {number}: case {name} reported twice")
            if verdict == "pass":
                result.passed.append(name)
            else:
                result.failed[name] = reason
        elif line.split(" ", 1)[0] in FIGURES:
            match = FIGURE_LINE.match(line)
            if not match:
                raise SimulationError(f"line {number}: figure line not understood: {line!r}")
            name, value = match.groups()
            if name in figures:
                raise SimulationError(f"line {number}: {name} printed twice")
            figures[name] = int(value)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"the bench printed no {', '.join(missing)}")
    result.failures = figures["failures"]
    result.cases = figures["cases"]
    result.unknown_outputs = figures["unknown_outputs"]
    reported = len(result.passed) + len(result.failed)
    if reported != result.cases:
        raise SimulationError(f"{reported} case lines against cases = {result.cases}")
    if len(result.failed) != result.failures:
        raise SimulationError(f"{len(result.failed)} failed case lines against failures = {result.failures}")
    return result


def combine(results):
    """One result from the parts, each of which ran the reset test from its own power-up."""
    total = Result()
    for part in results:
        repeated = set(total.passed + list(total.failed)) & set(part.passed + list(part.failed))
        if repeated:
            raise SimulationError(f"cases ran in two parts: {', '.join(sorted(repeated))}")
        total.failures += part.failures
        total.cases += part.cases
        total.unknown_outputs += part.unknown_outputs
        total.passed += part.passed
        total.failed.update(part.failed)
    return total


def load_plant_params(path):
    """The model's parameters at PATH and the ring's shift with PH_EN low, which the file must carry."""
    path = Path(path)
    raw = read_json(path, ParameterError)
    if PLANT_KEY not in raw:
        raise ParameterError(f"{path}: no {PLANT_KEY} (the ring's frequency step when PH_EN rises)")
    shift = raw.pop(PLANT_KEY)
    if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift) \
            or abs(shift) > SHIFT_LIMIT:
        raise ParameterError(f"{path}: {PLANT_KEY} {shift!r} is not a fraction within {SHIFT_LIMIT}")
    params = validate(raw)
    params[PLANT_KEY] = float(shift)
    return params


def plant_words(params):
    """$readmemh words: band frequencies (Hz), TDC LSB (as), f_ref (Hz), DCO wake time (fs), and the ring's
    frequency with PH_EN low over that with PH_EN high (parts per 1e9)."""
    words = []
    for band in range(BANDS):
        row = params["band_freq_hz"][band]
        if len(row) != len(FINE_POINTS):
            raise SimulationError(f"band {band} has {len(row)} points")
        words += [round(value) for value in row]
    words.append(round(params["tdc_lsb_s"] * 1e18))
    words.append(round(params["f_ref_hz"]))
    words.append(round(params["wake_s"] * 1e15))
    words.append(round((1.0 + params[PLANT_KEY]) * 1e9))
    if min(words) <= 0:
        raise SimulationError("a plant parameter rounds to zero")
    return words


def write_plant(params, path):
    Path(path).write_text("".join(f"{word:016x}\n" for word in plant_words(params)))


def build(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no RTL in rtl/")
    sources += [str(ROOT / name) for name in TESTBENCH]
    binary = Path(folder) / f"{TOP}.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", TOP, *sources],
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"iverilog not found: {error}") from error
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{done.stderr.strip()}")
    return binary


def simulate(folder, binary, plant_file, offset_s=0.0, only=None, workers=1):
    """Run the bench in WORKERS parts side by side (or ONLY, one named case) and combine them."""
    offset = f"+tdc_offset_fs={round(offset_s * 1e15)}"
    runs = [[f"+case={only}"]] if only else [[f"+part={k}", f"+parts={workers}"] for k in range(workers)]
    processes = []
    for k, extra in enumerate(runs):
        log = open(Path(folder) / f"vvp_{k}.log", "w")
        try:
            process = subprocess.Popen(["vvp", "-n", str(binary), f"+plant={plant_file}", offset, *extra],
                                       stdout=log, stderr=subprocess.STDOUT, text=True, cwd=folder)
        except FileNotFoundError as error:
            log.close()
            raise SimulationError(f"vvp not found: {error}") from error
        processes.append((process, log, Path(log.name)))
    results = []
    errors = []
    for process, log, path in processes:
        process.wait()
        log.close()
        text = path.read_text()
        if process.returncode != 0:
            errors.append(f"vvp exited with {process.returncode} ({path.name}):\n{text[-2000:]}")
            continue
        try:
            results.append(parse_output(text))
        except SimulationError as error:
            errors.append(f"{path.name}: {error}")
    if errors:
        raise SimulationError("\n".join(errors))
    total = combine(results)
    if only and total.passed + list(total.failed) != [only]:
        raise SimulationError(f"no case named {only}")
    if total.cases == 0:
        raise SimulationError("the bench ran no case")
    return total


def run(folder, params_path=DEFAULT_PARAMS, only=None, workers=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = load_plant_params(params_path)
    plant_file = folder / "plant.hex"
    write_plant(params, plant_file)
    binary = build(folder)
    offset = params.get("tdc_offset_s", 0.0)
    return params, simulate(folder, binary, plant_file.resolve(), offset, only, workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter file (JSON)")
    parser.add_argument("--case", help="run this case alone")
    args = parser.parse_args(argv)
    try:
        count = workers()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    try:
        params, result = run(folder, Path(args.params), args.case, count)
    except (SimulationError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"plant parameters: {args.params} (corner {params['corner']}, PH_EN low {params[PLANT_KEY]:+.3%})")
    print(f"source: {params.get('source', 'not given')}")
    for name, reason in result.failed.items():
        print(f"failed case {name}: {reason}", file=sys.stderr)
    print(f"failures = {result.failures}")
    print(f"cases = {result.cases}")
    print(f"unknown_outputs = {result.unknown_outputs}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
