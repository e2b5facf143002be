import pytest

from benches.common import SimulationError, read_wrdata, signoff_cells, workers


def test_wrdata_with_and_without_names(tmp_path):
    named = tmp_path / "named.dat"
    named.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    plain = tmp_path / "plain.dat"
    plain.write_text(" 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    assert read_wrdata(named).shape == (2, 3)
    assert read_wrdata(plain)[1, 2] == pytest.approx(0.4)


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled)


def test_kit_shorts_raised_and_other_resistors_kept(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r1 a b 1e-05 $l=2e-09\nr2 a c 1e-05\nr3 b c 2.5\n")
    text = signoff_cells(netlist, tmp_path).read_text().splitlines()
    assert text == ["r1 a b 1e-03 $l=2e-09", "r2 a c 1e-03", "r3 b c 2.5"]
    with pytest.raises(SimulationError):
        signoff_cells(tmp_path / "absent.spice", tmp_path)


def test_own_seed_goes_ahead_of_the_signoff_header(tmp_path, monkeypatch):
    from benches.common import Corner, header_lines

    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = header_lines(Corner(), seed=17)
    assert lines == [".option seed=17", f".include {header}"]
    assert header_lines(Corner()) == [f".include {header}"]
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(SimulationError):
        header_lines(Corner(), seed=3)


def test_corner_by_name_from_the_limits():
    from benches.common import corner_named

    hot = corner_named("ss_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.rscale) == ("ss", 0.665, 105.0, 1.15)
    cold = corner_named("ff_cold")
    assert (cold.process, cold.vdd, cold.temp, cold.cscale) == ("ff", 0.735, -20.0, 0.85)
    with pytest.raises(ValueError):
        corner_named("nokit_corner")


def test_run_cpu_is_the_run_own(tmp_path):
    import threading

    from benches.common import run_ngspice_timed

    # a resistor divider and a deck with a syntax error; each run's CPU is its own
    good = tmp_path / "good" / "good.sp"
    good.parent.mkdir()
    good.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n")
    text, cpu = run_ngspice_timed(good)
    assert "v(b) = 5.000000e-01" in text
    assert 0 < cpu < 5

    bad = tmp_path / "bad" / "bad.sp"
    bad.parent.mkdir()
    bad.write_text("broken\nv1 a 0 1\nr1 a\n.op\n.end\n")
    with pytest.raises(SimulationError) as caught:
        run_ngspice_timed(bad)
    assert caught.value.cpu_seconds >= 0

    # a run in another thread does not add to this one
    results = []
    thread = threading.Thread(target=lambda: results.append(run_ngspice_timed(good)[1]))
    thread.start()
    _, alone = run_ngspice_timed(good)
    thread.join()
    assert alone < 5 and results[0] < 5


def test_singular_matrix_inside_a_completed_stepping_passes():
    from benches.common import check_log

    recovered = (
        "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
        "Note: Starting source stepping\nWarning: singular matrix:  check nodes a and b\n"
        "Note: Source stepping completed\nDoing analysis at TEMP = 25\n"
    )
    check_log(recovered)
    # the same warning in a stepping that fails, in one that never ends, or in the transient fails
    for text in (
        "Note: Starting source stepping\nWarning: singular matrix:  check nodes a\nWarning: source stepping failed\n",
        "Note: Starting source stepping\nWarning: singular matrix:  check nodes a\n",
        recovered + "Warning: singular matrix:  check nodes c\n",
        "Warning: singular matrix:  check nodes a\nNote: Starting source stepping\nNote: Source stepping completed\n",
    ):
        with pytest.raises(SimulationError, match="singular matrix"):
            check_log(text)


@pytest.mark.parametrize("text, count", [(None, 2), ("1", 1), ("6", 6)])
def test_worker_count(text, count):
    assert workers({} if text is None else {"ISHLOCK_WORKERS": text}) == count


@pytest.mark.parametrize("text", ["0", "-3", "two", "", "2.5", " "])
def test_worker_count_rejected_with_its_name(text):
    with pytest.raises(ValueError, match="ISHLOCK_WORKERS"):
        workers({"ISHLOCK_WORKERS": text})


def test_read_json_takes_a_mapping_and_refuses_the_rest(tmp_path):
    from benches.common import read_json

    path = tmp_path / "set.json"
    path.write_text('{"corner": "tt", "ratio_n": 16}')
    assert read_json(path) == {"corner": "tt", "ratio_n": 16}
    with pytest.raises(SimulationError, match="missing"):
        read_json(tmp_path / "absent.json")
    path.write_text('{"corner": ')
    with pytest.raises(ValueError, match="not JSON"):
        read_json(path, ValueError)
    path.write_text("[1, 2]")
    with pytest.raises(SimulationError, match="not a JSON mapping"):
        read_json(path)


def test_background_priority_lowers_once_and_never_raises():
    from benches.common import BACKGROUND_NICE, background_priority

    level = [0]
    calls = []

    def nice(increment):
        calls.append(increment)
        level[0] += increment
        return level[0]

    assert background_priority(nice) == BACKGROUND_NICE
    assert level[0] == BACKGROUND_NICE
    calls.clear()
    assert background_priority(nice) == BACKGROUND_NICE
    assert calls == [0]
    level[0] = 15
    assert background_priority(nice) == 15 and level[0] == 15
