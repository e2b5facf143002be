"""Tables of results and figures for the docs, from one sign-off run's report, values and bench logs."""

import argparse
import csv
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.noise import SOURCES  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIGS = (ROOT / "signoff" / "ishlock.limits.toml", ROOT / "signoff" / "ishlock.toml")
README_START = "<!-- results: written by doc/results.py -->"
README_END = "<!-- end of results -->"
DATASHEET = ROOT / "doc" / "datasheet.rst"

# label and budget of each jitter source
JITTER_SOURCES = {
    "ring": ("Ring devices, high-passed by the loop", "3.0"),
    "dac": ("DAC and replica bias current, DAC quantisation", "1.0"),
    "tdc": ("TDC quantisation and gated ring", "1.5"),
    "reference": ("Reference", "1.0"),
}

# a figure whose bench prints its resolution beside it; a value under that resolution is given as below it
RESOLUTIONS = {"ref_spur_dbc": "ref_spur_resolution_db"}

# what a row's figure measures, where its words in the specification's limits say more
ROW_NOTES = {
    "ref_spur": "The figure is the sideband at F_REF alone, and the harmonics of F_REF are not measured. A figure "
                "under the spectrum's resolution is given as below that resolution.",
    "model_agreement": "The figure compares the model with the settling run, whose DCO and divider are behavioural.",
}

# datasheet tables: headings of the first and last columns, what the figures come from, and rows of
# (bench, figure, label, unit, specification)
DATASHEET_TABLES = {
    "blocks": ("Figure", "Specification", "schematic transistors, and those marked (model) from the model fitted to them", (
        ("blocks", "dco_low_ghz", "Lowest DCO frequency", "GHz", "at most 3.5"),
        ("blocks", "dco_high_ghz", "Highest DCO frequency", "GHz", "at least 4.25"),
        ("blocks", "band_overlap_pct", "Least overlap of adjacent bands", "%", "at least 2"),
        ("blocks", "fine_margin_pct", "FINE range left after the nearest band", "%", ""),
        ("blocks", "tdc_lsb_ps", "TDC LSB, trim run", "ps", ""),
        ("blocks", "tdc_n_ref", "N_ref, trim run", "", ""),
        ("blocks", "wake_ns", "Wake from standby to a steady ring", "ns", ""),
        ("blocks", "wake_gate_kick_mv", "Kick on the starving gate at wake", "mV", ""),
        ("blocks", "standby_uw", "Standby power before the wake", "µW", ""),
        ("blocks", "divider_count_errors", "Divider periods miscounted, RATIO 14 to 17", "", "0 (own row)"),
        ("blocks", "model_phase_margin_deg", "Phase margin over N and ±25 % gain (model)", "°", "at least 50"),
        ("blocks", "model_bandwidth_mhz", "Bandwidth over N and ±25 % gain (model)", "MHz", "10 to 25"),
        ("blocks", "model_cold_lock_us", "Cold lock, worst of 8 seeds (model)", "µs", "at most 3"),
        ("blocks", "model_relock_ns", "Relock after a 1 % drift over N and ±25 % gain, worst of 200 trials each "
         "(model)", "ns", "at most 250"),
        ("blocks", "band_search_margin_pct", "Band-search margin left in FINE (model)", "%", ""),
        ("blocks", "model_jitter_ps", "Integrated jitter over N and ±25 % gain (model)", "ps", "at most 5"),
    )),
    "jitter": ("Source", "Budget", "the model, as an estimate from simulated sensitivities and device noise", (
        *(("blocks", f"model_jitter_{source}_ps", JITTER_SOURCES[source][0], "ps rms", JITTER_SOURCES[source][1])
          for source in SOURCES),
        ("blocks", "model_jitter_ps", "Total", "ps rms", "3.7 (limit 5)"),
    )),
    "tdc": ("Figure", "Specification", "schematic transistors", (
        ("tdc", "tdc_dead_zone_ps", "Dead zone, longest window read as 0 stages", "ps", ""),
        ("tdc", "tdc_sweep_step_lsb", "TDC sweep, departure from a unit step", "LSB", "at most 1 (own row)"),
        ("tdc", "tdc_shaping_error_stages", "TDC shaping, 33 windows", "stages", "at most 1 (own row)"),
        ("tdc", "tdc_parked_error_lsb", "TDC window after a parked node", "LSB", "at most 1 (own row)"),
        ("tdc", "tdc_tap_margin_mv", "Tap hysteresis less gating kick", "mV", "above 0 (own row)"),
    )),
    "loop": ("Figure", "Specification", "the settling run, with a transistor TDC and reference path and a behavioural "
             "DCO and divider, and from the whole IP on schematic transistors", (
        ("loop", "loop_band", "Band in use", "", ""),
        ("loop", "loop_fine_preset", "FINE preset", "", ""),
        ("loop", "tdc_offset_ps", "TDC reading less pin skew, mean over windows", "ps", ""),
        ("loop", "lock_error_ps", "Lock error, last 16 of 44 cycles", "ps", "at most 20"),
        ("loop", "start_skew_error_ps", "Placed windows against the held skew, held and step runs", "ps", "at most 5"),
        ("loop", "locked_skew_drift_ps", "Locked skew's largest departure before a step or the end", "ps", ""),
        ("loop", "model_error_pct", "Model against the settling run, 40 cycles", "%", "at most 20"),
        ("loop", "count_error", "DCO cycles per reference period and cumulatively off N", "", "0"),
        ("loop", "sign_errors", "Corrections of the wrong sign, 7 after a step", "", "0"),
        ("loop", "ref_spur_dbc", "Reference spur at F_REF alone (its harmonics not measured), PH0 over the locked "
         "cycles", "dBc", "at most -35"),
        ("loop", "ref_spur_resolution_db", "Resolution of the spur's spectrum", "dB", ""),
        ("loop", "analog_power_mw", "Analog power in lock", "mW", "30 with the logic"),
        ("loop", "ph_gate_shift_pct", "DCO shift with the phases held", "%", "-0.2 to 0.2"),
    )),
    "other": ("Figure", "Specification", "schematic transistors, the noise bench's jitter from the model with its "
              "noise runs, and the logic bench's from the RTL in Icarus", (
        ("phase_gate", "ph_gate_shift_pct", "Phase gate, DCO shift with the phases held", "%", "-0.2 to 0.2"),
        ("phase_gate", "first_pulse_ratio_min", "Phase gate, narrowest first pulse", "of steady", "at least 0.9"),
        ("phase_gate", "last_pulse_ratio_min", "Phase gate, narrowest last pulse", "of steady", "at least 0.9"),
        ("mismatch", "spacing_error_ps", "Phase spacing error, 40 seeds", "ps", "at most 2.5"),
        ("noise", "model_jitter_ps", "Noise bench, jitter at a recorded blocks run's loop figures (model)", "ps",
         "at most 5 (own row)"),
        ("logic", "failures", "Logic bench, failed checks", "", "0"),
        ("logic", "cases", "Logic bench, cases", "", ""),
        ("logic", "unknown_outputs", "Logic bench, outputs unknown after reset", "", "0"),
    )),
    "cost": ("Bench", "Budget", "each bench's own count of the CPU minutes of its ngspice runs, one thread each", (
        ("blocks", "cpu_minutes", "blocks, whole bench with wake-up and noise", "CPU min", "20"),
        ("blocks", "divider_cpu_minutes", "blocks: divider count runs", "CPU min", ""),
        ("tdc", "cpu_minutes", "TDC", "CPU min", "6"),
        ("loop", "settle_cpu_minutes", "loop: settling run", "CPU min", "10"),
        ("loop", "transistor_cpu_minutes", "loop: transistor cycles with start", "CPU min", "25"),
        ("loop", "cpu_minutes", "loop, whole bench", "CPU min", "40"),
        ("phase_gate", "cpu_minutes", "phase gate", "CPU min", ""),
        ("noise", "cpu_minutes", "noise bench", "CPU min", ""),
        ("mismatch", "cpu_minutes", "mismatch, 40 seeds", "CPU min", "40"),
        ("logic", "cpu_minutes", "logic bench and reset test", "CPU min", "2"),
    )),
}


class ResultsError(ValueError):
    """A report or values file that is missing, or that does not hold what the table needs."""


def spec_rows(paths=CONFIGS):
    """Every [[spec]] row of the configuration, in file order."""
    rows = []
    for path in paths:
        rows.extend(tomllib.loads(Path(path).read_text()).get("spec", []))
    if not rows:
        raise ResultsError("no [[spec]] rows in the configuration")
    return rows


def read_values(path):
    """Values of each row at each corner, from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    values = defaultdict(list)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: header {reader.fieldnames} lacks row, where and value")
        for line in reader:
            try:
                values[line["row"], line["where"]].append(float(line["value"]))
            except (TypeError, ValueError) as error:
                raise ResultsError(f"{path}: line {reader.line_num} has no number: {line}") from error
    return values


def read_report(path):
    """Verdict and the status of each spec row, from a sign-off run's report.json."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: item["status"] for item in items}
        return report["verdict"], status
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: not a sign-off report ({error})") from error


def bench_values(folder, rows, values):
    """Values of rows that signoff left unrecorded at a corner, from that bench's own log there.

    signoff records a row at no corner when one corner lacks its figure, while the bench printed it
    at the others. Each value taken from a log is returned as (row, corner).
    """
    found = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        for corner in row.get("corners", CORNERS):
            if values.get((row["name"], corner)):
                continue
            log = bench_log(folder, bench, corner)
            if not log.is_file():
                continue
            numbers = logged(log, figure)
            if numbers:
                found[row["name"], corner] = numbers
    return found


def bench_log(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner / "command.log"


def logged(log, figure):
    """Every value that a bench printed as 'FIGURE = number' in its log, in the order printed."""
    numbers = []
    for line in Path(log).read_text().splitlines():
        name, _, text = line.partition(" = ")
        if name.strip() == figure:
            try:
                numbers.append(float(text))
            except ValueError as error:
                raise ResultsError(f"{log}: {line!r} has no number") from error
    return numbers


def number(value):
    return f"{value:.4g}"


def span(values):
    if not values:
        return "no value"
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def resolved(numbers, resolutions, where):
    """"below R" where every value lies under the resolution printed beside it, else the values' span."""
    if not numbers:
        return "no value"
    if len(resolutions) != len(numbers):
        raise ResultsError(f"{where}: {len(numbers)} values but {len(resolutions)} resolutions printed")
    if all(value < floor for value, floor in zip(numbers, resolutions)):
        return f"below {number(max(resolutions))}"
    return span(numbers)


def resolved_cells(folder, rows, values, from_logs):
    """Cells of rows whose figure has a printed resolution, as (row, corner): text; FROM_LOGS holds the
    values that bench_values took from the logs."""
    cells = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if figure not in RESOLUTIONS:
            continue
        for corner in row.get("corners", CORNERS):
            numbers = values.get((row["name"], corner)) or from_logs.get((row["name"], corner))
            if not numbers:
                continue
            log = bench_log(folder, bench, corner)
            if not log.is_file():
                raise ResultsError(f"no {bench} log at {corner} for the resolution of {figure}")
            text = resolved(numbers, logged(log, RESOLUTIONS[figure]), f"{log}: {figure}")
            cells[row["name"], corner] = text + (" (bench log)" if not values.get((row["name"], corner)) else "")
    return cells


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    text = " and ".join(parts)
    return f"{text} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")


def table(rows, values, status, logged=None, resolved_at=None):
    logged = logged or {}
    head = ["Row", "Limit"] + list(CORNERS) + ["Status", "Bench"]
    lines = []
    for row in rows:
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = [name, limit(row)]
        cells += [cell(values, logged, name, corner, corners, resolved_at) for corner in CORNERS]
        cells += [status_of(row, status), row["figure"].split(".")[0]]
        lines.append(cells)
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(out)


def cell(values, logged, name, corner, corners, resolved_at=None):
    if corner not in corners:
        return "not held"
    if resolved_at and (name, corner) in resolved_at:
        return resolved_at[name, corner]
    if values.get((name, corner)):
        return span(values[name, corner])
    if logged.get((name, corner)):
        return span(logged[name, corner]) + " (bench log)"
    return "no value"


def status_of(row, status):
    if row.get("stretch"):
        return "stretch, gates nothing"
    return status.get(row["name"], "not in the report")


def markdown(rows, values, status, logged=None, resolved_at=None):
    logged = logged or {}
    head = ["Row", "What and where from", "Limit"] + list(CORNERS) + ["Status"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        name = row["name"]
        corners = row.get("corners", CORNERS)
        about = row.get("about", "")
        if name in ROW_NOTES:
            about = f"{about}. {ROW_NOTES[name]}" if about else ROW_NOTES[name]
        cells = [name, about, limit(row)]
        cells += [cell(values, logged, name, corner, corners, resolved_at) for corner in CORNERS]
        cells.append(status_of(row, status))
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def readme_block(folder, rows=None):
    """The README's table of results, between its two markers."""
    folder = Path(folder)
    verdict, status = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    rows = spec_rows() if rows is None else rows
    logged = bench_values(folder, rows, values)
    resolved_at = resolved_cells(folder, rows, values, logged)
    return "\n".join([
        README_START,
        f"Written by `doc/results.py` from one sign-off run (verdict {verdict}); each row says which bench made",
        "its figure and whether it is the model or schematic transistors.",
        "",
        markdown(rows, values, status, logged, resolved_at),
        "",
        "A value marked (bench log) was printed by its bench at that corner, but the sign-off records the",
        "row at no corner because another corner gave no value.",
        README_END,
    ])


def replace_block(text, block, start_marker=README_START, end_marker=README_END, where="the README"):
    start, end = text.find(start_marker), text.find(end_marker)
    if start < 0 or end < start:
        raise ResultsError(f"{where} has no markers {start_marker!r} and {end_marker!r}")
    return text[:start] + block + text[end + len(end_marker):]


def datasheet_markers(name):
    return f".. {name} table: written by doc/results.py", f".. end of {name} table"


def datasheet_cell(folder, bench, figure, corner):
    log = bench_log(folder, bench, corner)
    if not log.is_file():
        return "not run"
    if figure in RESOLUTIONS:
        return resolved(logged(log, figure), logged(log, RESOLUTIONS[figure]), f"{log}: {figure}")
    return span(logged(log, figure))


def datasheet_block(folder, name, verdict, commit):
    """One table of the datasheet's figures, between its markers, from the bench logs of one run."""
    first, last, made, rows = DATASHEET_TABLES[name]
    start, end = datasheet_markers(name)
    benches = list(dict.fromkeys(f"``{row[0]}``" for row in rows))
    named = benches[0] + " bench" if len(benches) == 1 else ", ".join(benches[:-1]) + f" and {benches[-1]} benches"
    words = (f"Written by ``doc/results.py`` from the logs of the {named} in the sign-off run of commit {commit} "
             f"(verdict {verdict}). The figures come from {made}.")
    out = [
        start,
        "",
        *textwrap.wrap(words, 100),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    lines = [(first, "Unit", *CORNERS, last)]
    for bench, figure, label, unit, limit in rows:
        lines.append((label, unit, *(datasheet_cell(folder, bench, figure, corner) for corner in CORNERS), limit))
    for cells in lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(out + ["", end])


def datasheet(text, folder, commit):
    """The datasheet's text with each of its tables of figures written afresh from one run."""
    folder = Path(folder)
    verdict, _ = read_report(folder / "report.json")
    for name in DATASHEET_TABLES:
        block = datasheet_block(folder, name, verdict, commit)
        text = replace_block(text, block, *datasheet_markers(name), where="the datasheet")
    return text


def run_commits(folder):
    """Commits that the benches' own results.json name for their runs in FOLDER."""
    commits = set()
    for path in sorted(Path(folder).glob("spec/*/*/results.json")):
        try:
            run = json.loads(path.read_text()).get("run", "")
        except (json.JSONDecodeError, AttributeError) as error:
            raise ResultsError(f"{path}: not a bench's results ({error})") from error
        commits.update(re.findall(r"commit ([0-9a-f]{7,40})", run))
    return commits


def resolved_commit(folder, commit):
    """The short form of COMMIT, which every bench in FOLDER that names its commit must share."""
    try:
        full, short = (subprocess.run(["git", "rev-parse", "--verify", *form, f"{commit}^{{commit}}"], cwd=ROOT,
                                      capture_output=True, text=True, check=True).stdout.strip()
                       for form in ([], ["--short"]))
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultsError(f"commit {commit} is not in this repository") from error
    others = sorted(named for named in run_commits(folder) if not full.startswith(named))
    if others:
        raise ResultsError(f"{folder} holds runs of commit {', '.join(others)}, not of {short}")
    return short


def render(folder, rows=None):
    folder = Path(folder)
    verdict, status = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    rows = spec_rows() if rows is None else rows
    logged = bench_values(folder, rows, values)
    resolved_at = resolved_cells(folder, rows, values, logged)
    title = "Results of the last sign-off run"
    return "\n".join([
        title,
        "=" * len(title),
        "",
        "This page is written by ``doc/results.py`` from the report and values of one ``signoff run`` of",
        f"``signoff/ishlock.toml`` (verdict: {verdict}). Each row's figure comes from the bench named beside it,",
        "and each bench's output says whether it comes from the model or from schematic transistors. A row",
        "with a range has several printed values at that corner (each N and loop-gain case, for example).",
        "",
        table(rows, values, status, logged, resolved_at),
        "",
        "A value marked (bench log) was printed by its bench at that corner, but the sign-off records the",
        "row at no corner because another corner gave no value.",
        "",
    ])


def main(argv):
    parser = argparse.ArgumentParser(description="Write the tables of results and figures from one sign-off run.")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "ishlock")
    parser.add_argument("output", nargs="?", type=Path, default=ROOT / "doc" / "results.rst")
    parser.add_argument("--commit", required=True, help="the commit that the run was made from")
    args = parser.parse_args(argv)
    readme = ROOT / "README.md"
    try:
        commit = resolved_commit(args.folder, args.commit)
        text = render(args.folder)
        updated = replace_block(readme.read_text(), readme_block(args.folder))
        sheet = datasheet(DATASHEET.read_text(), args.folder, commit)
    except ResultsError as error:
        print(f"results not written: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    readme.write_text(updated)
    DATASHEET.write_text(sheet)
    print(f"wrote {args.output}, the table of {readme.name} and the figures of {DATASHEET.name} (commit {commit})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
