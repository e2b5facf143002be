import json

import pytest

from benches import loop, loop_case
from benches.common import SimulationError

CASE = {"source": "a test case", "corner": "tt", "band": 11, "fine": 274, "shift_s": 394e-12,
        "advance_s": -0.24e-12, "tmax_s": 5e-12, "options": ""}


def write(folder, name, data):
    path = folder / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


HELD = 62.3e-12


def test_first_alignment_run_holds_near_the_held_skew():
    assert loop.alignment_holds([HELD + 9e-12, HELD + 7e-12, HELD + 30e-12], HELD, 3)
    assert loop.alignment_holds([HELD - 9e-12, HELD - 7e-12, HELD - 30e-12, HELD], HELD, 3)


@pytest.mark.parametrize("first", [HELD + 11e-12, HELD - 11e-12, HELD + 394e-12])
def test_first_alignment_run_placed_off_the_held_skew_fails(first):
    assert not loop.alignment_holds([first, first, first], HELD, 3)


@pytest.mark.parametrize("second", [HELD + 3e-12, HELD - 3e-12])
def test_first_alignment_run_drifting_either_way_fails(second):
    assert not loop.alignment_holds([HELD, second, second], HELD, 3)


def test_first_alignment_run_fails_with_too_few_windows():
    assert not loop.alignment_holds([HELD, HELD], HELD, 3)
    assert not loop.alignment_holds([HELD], HELD, 1)


def test_first_alignment_run_with_an_unread_window_fails():
    with pytest.raises(SimulationError):
        loop.alignment_holds([HELD, float("nan"), HELD], HELD, 3)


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


HELD_DECK = """* ishlock cycles on transistors
.param t_reset=2.1e-09
.param tstop=4.9e-08
.param tmax={tmax}
.include /somewhere/ref_source.spice
.include /somewhere/loop_cycles.sp
{extra}.end
"""


def loop_run(folder, tmax="3e-12", extra="", results=None):
    (folder / "held").mkdir(parents=True)
    (folder / "held" / "cycles.sp").write_text(HELD_DECK.format(tmax=tmax, extra=extra))
    results = results or {"corner": "ff_cold", "figures": {"loop_band": 21.0, "transistor_fine_preset": 273.0},
                          "alignment_shift_s": 383.9e-12, "unloaded_advance_s": -1.19e-12}
    write(folder, "results.json", results)
    return folder


def test_case_from_a_loop_run(tmp_path):
    case = loop_case.loop_case(loop_run(tmp_path), "490c87c269b7aa")
    assert (case["corner"], case["band"], case["fine"], case["tmax_s"], case["options"]) == ("ff_cold", 21, 273,
                                                                                            3e-12, "")
    assert case["shift_s"] == pytest.approx(383.9e-12) and case["advance_s"] == pytest.approx(-1.19e-12)
    assert "loop bench at ff_cold, commit 490c87c269b7" in case["source"]


def test_case_takes_the_extra_option_of_the_held_deck(tmp_path):
    case = loop_case.loop_case(loop_run(tmp_path, "5e-12", ".option chgtol=5e-16\n"), "490c87c")
    assert (case["tmax_s"], case["options"]) == (5e-12, ".option chgtol=5e-16")


@pytest.mark.parametrize("tmax, extra", [("4e-12", ""), ("3e-12", ".option reltol=1e-4\n")])
def test_case_with_a_step_the_bench_does_not_take_fails(tmp_path, tmax, extra):
    with pytest.raises(SimulationError, match="not one of"):
        loop_case.loop_case(loop_run(tmp_path, tmax, extra), "490c87c")


def test_case_from_a_run_without_its_shift_fails(tmp_path):
    results = {"corner": "tt", "figures": {"loop_band": 11.0, "transistor_fine_preset": 274.0},
               "unloaded_advance_s": 0.0}
    with pytest.raises(SimulationError, match="not a loop run"):
        loop_case.loop_case(loop_run(tmp_path, results=results), "490c87c")


def test_case_from_a_run_without_its_held_deck_fails(tmp_path):
    folder = loop_run(tmp_path)
    (folder / "held" / "cycles.sp").unlink()
    with pytest.raises(SimulationError, match="missing"):
        loop_case.loop_case(folder, "490c87c")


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
