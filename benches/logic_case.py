"""The logic bench's plant parameters, generated from a recorded blocks run."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from benches.common import ROOT, SimulationError, corner_named, read_json
from benches.wake import WAKE_DATA, read_wake
from model.loop import band_frequency
from model.params import validate

GENERATOR = "python3 -m benches.logic_case"
PARAMS_FILE = "model_params.json"
WAKE_FOLDER = "wake"
# the ring's frequency with the phase outputs gated, against the loaded ring of the band table
SHIFT_LIMIT = 0.1

WAKE_CODES = re.compile(r"^\.param band=(\d+) fine=(\d+) ", re.MULTILINE)


def commit_of(name):
    """The full hash of the commit NAME, which must exist in this repository."""
    done = subprocess.run(["git", "rev-parse", "--verify", "--quiet", f"{name}^{{commit}}"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"no commit {name!r} in {ROOT}")
    return done.stdout.strip()


def head_commit():
    """HEAD, when no tracked file differs from it, so that a run just made is a run of HEAD."""
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        raise SimulationError("tracked files differ from HEAD; name the run's commit with --commit")
    return commit_of("HEAD")


RUN_NAME = re.compile(r"[\w .,()/-]+")


def run_case_parser(generator, description, run_help):
    """The arguments of a case generator from a run: the run's folder, its commit and what it was."""
    parser = argparse.ArgumentParser(prog=generator, description=description)
    parser.add_argument("run", help=run_help)
    parser.add_argument("--commit", help="commit the run was made from (HEAD of a clean tree if not given)")
    parser.add_argument("--name", help="what the run was, for the source line (default: its folder)")
    return parser


def generated(generator, commit, run_name, make):
    """MAKE(full commit hash) for the run of COMMIT (HEAD of a clean tree if None) named RUN_NAME (its folder
    if None), and 0; or None and the exit code, 2 for a run name a source line does not take and 1 for a
    failure, with the reason on stderr."""
    if run_name is not None and not RUN_NAME.fullmatch(run_name):
        print(f"{generator}: run name {run_name!r} holds characters a source line does not take", file=sys.stderr)
        return None, 2
    try:
        return make(commit_of(commit) if commit else head_commit()), 0
    except (SimulationError, ValueError, OSError) as error:
        print(f"{generator}: {error}", file=sys.stderr)
        return None, 1


def wake_codes(folder):
    """BAND and FINE of the wake-up run in FOLDER, from its deck."""
    deck = Path(folder) / "wake.sp"
    if not deck.is_file():
        raise SimulationError(f"no wake-up deck {deck}")
    match = WAKE_CODES.search(deck.read_text())
    if not match:
        raise SimulationError(f"{deck} names no band and fine")
    return int(match.group(1)), int(match.group(2))


def gated_shift(params, band, fine, gated_hz):
    """How much faster the ring runs with PH_EN low, from GATED_HZ at BAND and FINE against the band
    table, which the tuning runs take with PH_EN high."""
    loaded = band_frequency(params, band, fine)
    shift = gated_hz / loaded - 1.0
    if not math.isfinite(shift) or abs(shift) > SHIFT_LIMIT:
        raise SimulationError(f"the ring with PH_EN low is {shift:+.3%} off the band table at band {band}, "
                              f"FINE {fine}")
    return shift


def plant_case(run, commit):
    """The parameter set of the blocks run in folder RUN, its source naming the run and this generator."""
    run = Path(run)
    path = run / PARAMS_FILE
    recorded = read_json(path)
    recorded.pop("source", None)

    # the blocks bench may record the shift itself, else it comes from this run's wake-up deck,
    # which holds PH_EN low at the lock codes
    if "ph_gate_shift" in recorded:
        shift = recorded.pop("ph_gate_shift")
        if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not abs(shift) <= SHIFT_LIMIT:
            raise SimulationError(f"{path}: ph_gate_shift {shift!r} is not a fraction within {SHIFT_LIMIT}")
        shift_source = "the shift as the blocks bench recorded it"
    else:
        params = validate(recorded)
        band, fine = wake_codes(run / WAKE_FOLDER)
        low, middle, high = params["band_freq_hz"][band]
        # the blocks bench fills a middle it did not run with the straight line between the ends
        if abs(middle - (low + high) / 2) < 1.0:
            raise SimulationError(f"band {band} of the wake-up run has no FINE 256 point of its own")
        if not (run / WAKE_FOLDER / WAKE_DATA).is_file():
            raise SimulationError(f"no {WAKE_DATA} in {run / WAKE_FOLDER}")
        woken = read_wake(run / WAKE_FOLDER, corner_named(params["corner"]).vdd)
        shift = gated_shift(params, band, fine, woken["final_hz"])
        shift_source = (f"the shift from its wake-up run with PH_EN low ({woken['final_hz'] / 1e9:.5f} GHz "
                        f"at band {band}, FINE {fine}) over the band table")

    params = validate(recorded)
    try:
        location = run.resolve().relative_to(ROOT)
    except ValueError:
        location = run.resolve()
    source = (f"generated by {GENERATOR} from the blocks bench at {params['corner']}, commit {commit[:12]}, "
              f"run folder {location}, with {shift_source}")
    case = {"source": source}
    case.update({key: value for key, value in params.items() if key != "source"})
    case["ph_gate_shift"] = float(shift)
    return case


def write_case(name, case):
    """CASE, which names its source, as tests/cases/NAME.json."""
    target = ROOT / "tests" / "cases" / f"{name}.json"
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"{target.relative_to(ROOT)}: {case['source']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("run", help="folder of a blocks run (holding model_params.json)")
    parser.add_argument("name", help="case name, written to tests/cases/NAME.json")
    parser.add_argument("--commit", help="commit the run was made from (HEAD of a clean tree if not given)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[a-z0-9_]+", args.name):
        print(f"{GENERATOR}: case name {args.name!r} is not lower case words and underscores", file=sys.stderr)
        return 2
    case, code = generated(GENERATOR, args.commit, None, lambda commit: plant_case(args.run, commit))
    if case is None:
        return code
    write_case(args.name, case)
    print(f"ph_gate_shift = {case['ph_gate_shift']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
