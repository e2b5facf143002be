import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "results_run"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [
    {"name": "range_low", "figure": "blocks.dco_low_ghz", "max": 3.5, "unit": "GHz"},
    {"name": "bandwidth", "figure": "blocks.model_bandwidth_mhz", "min": 10, "max": 25, "unit": "MHz"},
    {"name": "active_power", "figure": "loop.active_power_mw", "max": 30, "unit": "mW", "corners": ["tt"]},
]


def rows_of(text):
    cells = [line.strip().removeprefix("* ")[2:] for line in text.splitlines()
             if line.strip().removeprefix("* ").startswith("- ")]
    return [cells[index:index + 7] for index in range(0, len(cells), 7)]


def test_table_from_a_known_run():
    table = rows_of(results.render(CASE, ROWS))
    assert table[0][:2] == ["Row", "Limit"]
    # range_low: one value at tt and ss_hot, none at ff_cold
    assert table[1] == ["range_low", "at most 3.5 GHz", "2.5", "3.1", "no value", "pass", "blocks"]
    # bandwidth: three values at tt, shown as least to greatest whatever their order
    assert table[2][2] == "12 to 26"
    assert table[2][1] == "at least 10 and at most 25 MHz"
    assert table[2][5] == "fail"
    # a row held at tt alone and absent from the report
    assert table[3][2:6] == ["no value", "not held", "not held", "not in the report"]


def test_verdict_named():
    assert "verdict: OPEN" in results.render(CASE, ROWS)


def test_missing_values_fail(tmp_path):
    shutil.copy(CASE / "report.json", tmp_path / "report.json")
    with pytest.raises(results.ResultsError, match="missing"):
        results.render(tmp_path, ROWS)


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value\nrange_low,tt,fast\n")
    with pytest.raises(results.ResultsError, match="no number"):
        results.render(tmp_path / "run", ROWS)


def test_report_without_spec_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(results.ResultsError, match="not a sign-off report"):
        results.render(tmp_path / "run", ROWS)


def test_readme_block_replaced():
    block = results.readme_block(CASE, ROWS)
    assert block.startswith(results.README_START) and block.endswith(results.README_END)
    assert "| range_low |  | at most 3.5 GHz | 2.5 | 3.1 | no value | pass |" in block
    text = f"# title\n\n{results.README_START}\nstale table\n{results.README_END}\n\nrest\n"
    replaced = results.replace_block(text, block)
    assert "stale table" not in replaced and replaced.endswith("\n\nrest\n") and "12 to 26" in replaced


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_block("# title\n", results.readme_block(CASE, ROWS))


SPUR = {"name": "ref_spur", "figure": "loop.ref_spur_dbc", "max": -35, "unit": "dBc"}


def test_unrecorded_row_taken_from_the_bench_log():
    table = rows_of(results.render(CASE, ROWS + [SPUR]))
    assert table[4][:5] == ["ref_spur", "at most -35 dBc", "-50.5 (bench log)", "no value", "no value"]
    assert table[4][5] == "not in the report"


def test_garbled_bench_log_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "tt" / "command.log").write_text("ref_spur_dbc = loud\n")
    with pytest.raises(results.ResultsError, match="no number"):
        results.render(tmp_path / "run", ROWS + [SPUR])


def test_stretch_row_gates_nothing():
    stretch = {"name": "jitter_stretch", "figure": "blocks.model_jitter_ps", "max": 4, "unit": "ps", "stretch": True}
    table = rows_of(results.render(CASE, [stretch]))
    assert table[1][1] == "at most 4 ps (stretch)" and table[1][5] == "stretch, gates nothing"


DATASHEET = ROOT / "tests" / "cases" / "results_datasheet.rst"


def datasheet_rows(text, name):
    start, end = results.datasheet_markers(name)
    block = text[text.index(start):text.index(end)]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows}


def test_datasheet_from_a_known_run():
    text = results.datasheet(DATASHEET.read_text(), CASE, "abc1234")
    assert text == (ROOT / "tests" / "cases" / "results_datasheet_written.rst").read_text()


def test_datasheet_cells_of_a_known_run():
    text = results.datasheet(DATASHEET.read_text(), CASE, "abc1234")
    blocks = datasheet_rows(text, "blocks")
    # three margins at tt in the order 58.1, 56.4, 61, one at ss_hot, no log at ff_cold
    assert blocks["Phase margin over N and ±25 % gain (model)"] == ["°", "56.4 to 61", "55.7", "not run", "at least 50"]
    assert blocks["Lowest DCO frequency"][1:4] == ["2.29", "1.75", "not run"]
    jitter = datasheet_rows(text, "jitter")
    # printed 3.95 then 4.36 at tt, 4.77 then 4.37 at ss_hot
    assert jitter["Total"][1:3] == ["3.95 to 4.36", "4.37 to 4.77"]
    assert jitter["DAC and replica bias current, DAC quantisation"][1:3] == ["3.48", "3.88"]
    loop = datasheet_rows(text, "loop")
    assert loop["Lock error, last 16 of 44 cycles"][1:3] == ["8.9", "10.2"]
    cost = datasheet_rows(text, "cost")
    assert cost["loop, whole bench"][1:4] == ["35.2", "30.7", "not run"]
    assert "commit abc1234 (verdict OPEN)" in text and "stale" not in text
    assert text.endswith("The loop bench runs its two long runs side by side.\n")


def test_jitter_rows_follow_the_model_sources():
    rows = results.DATASHEET_TABLES["jitter"][3]
    assert [row[1] for row in rows] == [f"model_jitter_{source}_ps" for source in results.SOURCES] + ["model_jitter_ps"]


def test_figure_missing_at_one_corner_has_no_value():
    loop = datasheet_rows(results.datasheet(DATASHEET.read_text(), CASE, "abc1234"), "loop")
    assert loop["Reference spur at F_REF alone (its harmonics not measured), PH0 over the locked cycles"][1:4] == ["-50.5", "no value", "not run"]
    assert loop["Locked skew's largest departure before a step or the end"][1:3] == ["no value", "no value"]


def test_datasheet_garbled_line_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "tt" / "command.log").write_text("lock_error_ps = abc\n")
    with pytest.raises(results.ResultsError, match="no number"):
        results.datasheet(DATASHEET.read_text(), tmp_path / "run", "abc1234")


def test_datasheet_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.datasheet(DATASHEET.read_text(), tmp_path / "none", "abc1234")


def test_datasheet_without_markers_fails():
    start, end = results.datasheet_markers("loop")
    text = DATASHEET.read_text().replace(end, "")
    with pytest.raises(results.ResultsError, match="datasheet has no markers"):
        results.datasheet(text, CASE, "abc1234")


def test_run_of_another_commit_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "tt" / "results.json").write_text(
        json.dumps({"run": "loop bench at tt, commit 0000000 with local changes"}))
    assert results.run_commits(tmp_path / "run") == {"0000000"}
    with pytest.raises(results.ResultsError, match="runs of commit 0000000"):
        results.resolved_commit(tmp_path / "run", "HEAD")


def test_commit_of_the_checkout_resolved():
    short = results.resolved_commit(CASE, "HEAD")
    assert len(short) >= 7 and results.resolved_commit(CASE, short) == short
    with pytest.raises(results.ResultsError, match="not in this repository"):
        results.resolved_commit(CASE, "no-such-commit")


def spur_run(tmp_path, log_text):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "tt" / "command.log").write_text(log_text)
    return tmp_path / "run"


def test_spur_under_its_resolution_is_given_as_below_it(tmp_path):
    run = spur_run(tmp_path, "ref_spur_dbc = -61.2\nref_spur_resolution_db = -53.8\n")
    assert rows_of(results.render(run, [SPUR]))[1][2] == "below -53.8 (bench log)"
    loop = datasheet_rows(results.datasheet(DATASHEET.read_text(), run, "abc1234"), "loop")
    assert loop["Reference spur at F_REF alone (its harmonics not measured), PH0 over the locked cycles"][1] == \
        "below -53.8"
    # over its resolution the figure stands
    run = spur_run(tmp_path / "over", "ref_spur_dbc = -50.5\nref_spur_resolution_db = -55.1\n")
    assert rows_of(results.render(run, [SPUR]))[1][2] == "-50.5 (bench log)"


def test_resolution_pairs_each_value_in_either_order():
    assert results.resolved([-60.0, -58.0], [-55.0, -57.0], "log") == "below -55"
    assert results.resolved([-58.0, -60.0], [-57.0, -55.0], "log") == "below -55"
    assert results.resolved([-60.0, -50.0], [-55.0, -55.0], "log") == "-60 to -50"
    assert results.resolved([-50.0, -60.0], [-55.0, -55.0], "log") == "-60 to -50"


def test_spur_without_its_resolution_fails(tmp_path):
    run = spur_run(tmp_path, "ref_spur_dbc = -61.2\n")
    with pytest.raises(results.ResultsError, match="1 values but 0 resolutions"):
        results.render(run, [SPUR])
    with pytest.raises(results.ResultsError, match="1 values but 0 resolutions"):
        results.datasheet(DATASHEET.read_text(), run, "abc1234")


def test_readme_rows_say_what_the_spur_and_the_agreement_measure():
    agreement = {"name": "model_agreement", "figure": "loop.model_error_pct", "max": 20, "unit": "%",
                 "about": "Difference between the model's and the transistors' response to a phase step"}
    block = results.readme_block(CASE, [dict(SPUR, about="Reference spur in lock"), agreement])
    assert "| ref_spur | Reference spur in lock. The figure is the sideband at F_REF alone, and the harmonics" in block
    assert "with the settling run, whose DCO and divider are behavioural. |" in block
