"""Table of results for the docs, from one sign-off run's report and values."""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIGS = (ROOT / "signoff" / "ishlock.limits.toml", ROOT / "signoff" / "ishlock.toml")
README_START = "<!-- results: written by doc/results.py -->"
README_END = "<!-- end of results -->"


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
            log = Path(folder) / "spec" / bench / corner / "command.log"
            if not log.is_file():
                continue
            numbers = []
            for line in log.read_text().splitlines():
                name, _, text = line.partition(" = ")
                if name.strip() == figure:
                    try:
                        numbers.append(float(text))
                    except ValueError as error:
                        raise ResultsError(f"{log}: {line!r} has no number") from error
            if numbers:
                found[row["name"], corner] = numbers
    return found


def number(value):
    return f"{value:.4g}"


def span(values):
    if not values:
        return "no value"
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    text = " and ".join(parts)
    return f"{text} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")


def table(rows, values, status, logged=None):
    logged = logged or {}
    head = ["Row", "Limit"] + list(CORNERS) + ["Status", "Bench"]
    lines = []
    for row in rows:
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = [name, limit(row)]
        cells += [cell(values, logged, name, corner, corners) for corner in CORNERS]
        cells += [status_of(row, status), row["figure"].split(".")[0]]
        lines.append(cells)
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(out)


def cell(values, logged, name, corner, corners):
    if corner not in corners:
        return "not held"
    if values.get((name, corner)):
        return span(values[name, corner])
    if logged.get((name, corner)):
        return span(logged[name, corner]) + " (bench log)"
    return "no value"


def status_of(row, status):
    if row.get("stretch"):
        return "stretch, gates nothing"
    return status.get(row["name"], "not in the report")


def markdown(rows, values, status, logged=None):
    logged = logged or {}
    head = ["Row", "What and where from", "Limit"] + list(CORNERS) + ["Status"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = [name, row.get("about", ""), limit(row)]
        cells += [cell(values, logged, name, corner, corners) for corner in CORNERS]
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
    return "\n".join([
        README_START,
        f"Written by `doc/results.py` from one sign-off run (verdict {verdict}); each row says which bench made",
        "its figure and whether it is the model or schematic transistors.",
        "",
        markdown(rows, values, status, logged),
        "",
        "A value marked (bench log) was printed by its bench at that corner, but the sign-off records the",
        "row at no corner because another corner gave no value.",
        README_END,
    ])


def replace_block(text, block):
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results markers")
    return text[:start] + block + text[end + len(README_END):]


def render(folder, rows=None):
    folder = Path(folder)
    verdict, status = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    rows = spec_rows() if rows is None else rows
    logged = bench_values(folder, rows, values)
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
        table(rows, values, status, logged),
        "",
        "A value marked (bench log) was printed by its bench at that corner, but the sign-off records the",
        "row at no corner because another corner gave no value.",
        "",
    ])


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "ishlock"
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "results.rst"
    readme = ROOT / "README.md"
    try:
        text = render(folder)
        updated = replace_block(readme.read_text(), readme_block(folder))
    except ResultsError as error:
        print(f"results not written: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    readme.write_text(updated)
    print(f"wrote {output} and the table of {readme.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
