import json

import numpy as np
import pytest

from benches import loop, loop_case
from benches.common import SimulationError, corner_named

CASE = {"source": "a test case", "corner": "tt", "band": 11, "fine": 274, "shift_s": 394e-12,
        "advance_s": -0.24e-12, "tmax_s": 5e-12, "options": ""}


def write(folder, name, data):
    path = folder / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_first_alignment_run_holds_near_the_held_skew():
    assert loop.alignment_holds([9e-12, 7e-12], 3, 3)
    assert loop.alignment_holds([-9e-12, -6.6e-12], 4, 3)


@pytest.mark.parametrize("baseline", [11e-12, -11e-12, 394e-12])
def test_first_alignment_run_placed_off_the_held_skew_fails(baseline):
    assert not loop.alignment_holds([baseline, baseline], 3, 3)


@pytest.mark.parametrize("acting", [3e-12, -3e-12])
def test_first_alignment_run_drifting_either_way_fails(acting):
    assert not loop.alignment_holds([0.0, acting], 3, 3)


def test_first_alignment_run_fails_with_too_few_windows():
    assert not loop.alignment_holds([0.0, 0.0], 2, 3)


@pytest.mark.parametrize("offsets", [[0.0, float("nan")], [0.0], []])
def test_first_alignment_run_with_an_unread_start_window_fails(offsets):
    with pytest.raises(SimulationError):
        loop.alignment_holds(offsets, 3, 3)


def test_recorded_start_reads_its_corner(tmp_path):
    write(tmp_path, "loop_start_tt.json", CASE)
    start = loop.RecordedStart.read("tt", tmp_path)
    assert (start.band, start.fine, start.settings) == (11, 274, (5e-12, ""))
    assert start.shift_s == pytest.approx(394e-12)


def test_no_recorded_start_at_a_corner_is_none(tmp_path):
    assert loop.RecordedStart.read("ss_hot", tmp_path) is None


@pytest.mark.parametrize("change", [{"band": 11.5}, {"fine": "274"}, {"fine": 600}, {"corner": "ss_hot"},
                                    {"tmax_s": 4e-12}, {"shift_s": 2e-9}, {"shift_s": None}])
def test_garbled_recorded_start_fails(tmp_path, change):
    write(tmp_path, "loop_start_tt.json", {**CASE, **change})
    with pytest.raises(SimulationError):
        loop.RecordedStart.read("tt", tmp_path)


def test_recorded_start_missing_a_key_fails(tmp_path):
    write(tmp_path, "loop_start_tt.json", {key: value for key, value in CASE.items() if key != "advance_s"})
    with pytest.raises(SimulationError, match="not a recorded loop start"):
        loop.RecordedStart.read("tt", tmp_path)


def test_recorded_start_that_is_not_json_fails(tmp_path):
    write(tmp_path, "loop_start_tt.json", "band = 11")
    with pytest.raises(SimulationError, match="not JSON"):
        loop.RecordedStart.read("tt", tmp_path)


RESULTS = {"corner": "ff_cold", "figures": {"loop_band": 21.0, "transistor_fine_preset": 273.0},
           "alignment_shift_s": 383.9e-12, "unloaded_advance_s": -1.19e-12, "cycles_settings": [3e-12, ""]}


def loop_run(folder, **change):
    write(folder, "results.json", {**RESULTS, **change})
    return folder


def test_case_from_a_loop_run(tmp_path):
    case = loop_case.loop_case(loop_run(tmp_path), "490c87c269b7aa")
    assert (case["corner"], case["band"], case["fine"], case["tmax_s"], case["options"]) == ("ff_cold", 21, 273,
                                                                                            3e-12, "")
    assert case["shift_s"] == pytest.approx(383.9e-12) and case["advance_s"] == pytest.approx(-1.19e-12)
    assert "loop bench at ff_cold, commit 490c87c269b7" in case["source"]


def test_case_takes_the_extra_option_of_the_run(tmp_path):
    case = loop_case.loop_case(loop_run(tmp_path, cycles_settings=[5e-12, ".option chgtol=5e-16"]), "490c87c")
    assert (case["tmax_s"], case["options"]) == (5e-12, ".option chgtol=5e-16")


@pytest.mark.parametrize("settings", [[4e-12, ""], [3e-12, ".option reltol=1e-4"]])
def test_case_with_a_step_the_bench_does_not_take_fails(tmp_path, settings):
    with pytest.raises(SimulationError, match="not one of"):
        loop_case.loop_case(loop_run(tmp_path, cycles_settings=settings), "490c87c")


@pytest.mark.parametrize("missing", ["alignment_shift_s", "cycles_settings", "figures"])
def test_case_from_a_run_without_its_start_fails(tmp_path, missing):
    folder = loop_run(tmp_path)
    write(folder, "results.json", {key: value for key, value in RESULTS.items() if key != missing})
    with pytest.raises(SimulationError, match="not a loop run"):
        loop_case.loop_case(folder, "490c87c")


def test_case_with_a_fractional_code_fails(tmp_path):
    with pytest.raises(SimulationError, match="whole codes"):
        loop_case.loop_case(loop_run(tmp_path, figures={"loop_band": 21.0, "transistor_fine_preset": 273.5}),
                            "490c87c")


def test_case_from_a_folder_without_results_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        loop_case.loop_case(tmp_path, "490c87c")


def test_loop_bench_keeps_four_slots_at_one_worker(monkeypatch):
    monkeypatch.setenv("ISHLOCK_WORKERS", "1")
    assert loop.run_slots()._initial_value == 4
    monkeypatch.setenv("ISHLOCK_WORKERS", "3")
    assert loop.run_slots()._initial_value == 6


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_recorded_starts_of_the_sign_off_corners_read(corner):
    start = loop.RecordedStart.read(corner)
    assert start is not None and start.corner == corner
    assert start.source.startswith(f"generated by {loop_case.GENERATOR} from the loop bench at {corner}")


def test_locked_shifts_move_ref_from_the_second_edge_and_less_the_advance_from_the_third():
    from benches import run

    shifts = run.locked_shifts(394e-12, -1.5e-12)
    assert shifts.size == max(run.HELD_EDGES, run.STEP_EDGE + run.STEP_CYCLES + 1)
    assert shifts[0] == 0.0 and shifts[1] == pytest.approx(394e-12) and shifts[2] == pytest.approx(395.5e-12)


HELD_SKEW = 62e-12


def locked_edges(count, moved, late):
    """COUNT buffered REF edges a period apart with DIV at the held skew after each, edge MOVED late by LATE."""
    ref = np.arange(count) * loop.T_REF
    div = ref + HELD_SKEW
    div[moved] += late
    return {"ref": ref, "div": div}


@pytest.mark.parametrize("late", [4e-12, -4e-12])
def test_start_error_is_the_largest_of_the_two_start_windows(late):
    from benches import run

    edges = locked_edges(6, 2, late)
    assert run.start_error(edges, HELD_SKEW) == pytest.approx(4e-12)
    edges["div"][3] += 20e-12  # after the start windows
    assert run.start_error(edges, HELD_SKEW) == pytest.approx(4e-12)


class Stop(Exception):
    pass


def unreadable(run_, held):
    raise SimulationError("REF edge at 9.5e-09 s has no DIV edge within 1 ns of the held skew")


@pytest.mark.parametrize("missed, aligned", [(4.9e-12, []), (5.1e-12, ["alignment"]), (11e-12, ["alignment unplaced"]),
                                             (unreadable, ["alignment unplaced"])])
def test_recorded_start_is_kept_within_the_start_limit_and_aligned_again_beyond(monkeypatch, tmp_path, missed,
                                                                                 aligned):
    from benches import run

    recorded = loop.RecordedStart.from_mapping(CASE, "tt", "case")
    start = loop.LoopStart(band=11, fine=271, ratio=16, n_ref=398, t_target_s=93.75e-12)
    folders, calls = [], []

    def locked_runs(corner, folder, start, shifts, settings):
        folders.append(folder.name)
        return [{"name": name, "sign": sign, "cpu": 1.0, "settings": settings}
                for name, sign in (("held", 0), ("late", 1), ("early", -1))]

    def alignment(*args):
        calls.append("alignment" if args[4] is recorded else "alignment unplaced")
        return start, 62e-12, 394e-12, 0.0, (5e-12, ""), 60.0, 2

    def judge(run_, start_, held, vdd, step_edge=None):
        raise Stop(start_.fine)

    monkeypatch.setattr(run, "locked_runs", locked_runs)
    monkeypatch.setattr(run, "alignment", alignment)
    monkeypatch.setattr(run, "held_alignment", lambda *args: {"offset": 31e-12, "held": 62e-12, "gated": 4e9,
                                                             "running": 4e9, "residue": 0.5e-12, "windows": 9})
    monkeypatch.setattr(run, "start_error", missed if callable(missed) else lambda run_, held: missed)
    monkeypatch.setattr(run, "judge_locked", judge)
    with pytest.raises(Stop) as stopped:
        run.transistor_cycles(corner_named("tt"), tmp_path, start, [3.6e9, 4.0e9, 4.3e9], {"tdc_lsb_s": 10e-12},
                              recorded, run.Report(), {})
    assert calls == aligned
    assert folders == ([tmp_path.name, "placed"] if aligned else [tmp_path.name])
    # kept, the runs are judged at the recorded FINE; aligned again, at the alignment's
    assert stopped.value.args[0] == (271 if aligned else 274)


def test_generator_refuses_a_run_name_a_source_line_does_not_take(tmp_path, capsys):
    assert loop_case.main([str(loop_run(tmp_path)), "--commit", "HEAD", "--name", "run; rm"]) == 2
    assert "holds characters" in capsys.readouterr().err


def test_generator_from_a_folder_without_results_fails(tmp_path, capsys):
    assert loop_case.main([str(tmp_path), "--commit", "HEAD"]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("late", [5.1e-12, -5.1e-12])
def test_locked_run_started_off_the_held_skew_fails_before_any_other_figure(late):
    from benches import run

    start = loop.LoopStart(band=11, fine=274, ratio=16, n_ref=398, t_target_s=93.75e-12)
    with pytest.raises(SimulationError, match="held run started 5.1 ps from the held skew"):
        run.judge_locked({"name": "held", "time": None, "columns": {}, **locked_edges(12, 1, late)}, start,
                         HELD_SKEW, 0.7)
