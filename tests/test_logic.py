import subprocess
from pathlib import Path

import pytest

from benches import logic, tdc_decode
from benches.common import ROOT, SimulationError
from model.params import load_params

CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "model_tt_example.json"


def parsed(name):
    return logic.parse_output((CASES / name).read_text())


# output parser

def test_clean_run():
    result = parsed("logic_output_clean.log")
    assert (result.failures, result.cases, result.unknown_outputs) == (0, 3, 0)
    assert result.passed == ["cold_lock_n14", "cold_lock_n15", "register_unused"]
    assert result.failed == {}


def test_failed_cases_and_unknown_outputs():
    result = parsed("logic_output_failures.log")
    assert (result.failures, result.cases, result.unknown_outputs) == (2, 3, 5)
    assert result.failed == {
        "cold_lock_n16": "LOCK not within 1000 cycles",
        "standby_at_trim": "CODES_VALID 1 at trim",
    }
    assert result.passed == ["cal_fail_dead_ring"]


@pytest.mark.parametrize("name", [
    "logic_output_garbled_figure.log",
    "logic_output_garbled_case.log",
    "logic_output_no_unknown.log",
    "logic_output_lost_case.log",
    "logic_output_lost_failure.log",
    "logic_output_repeated.log",
])
def test_bad_output_raises(name):
    with pytest.raises(SimulationError):
        parsed(name)


@pytest.mark.parametrize("figure", logic.FIGURES)
def test_each_missing_figure_raises(figure):
    text = "".join(line + "\n" for line in (CASES / "logic_output_clean.log").read_text().splitlines()
                   if not line.startswith(figure))
    with pytest.raises(SimulationError):
        logic.parse_output(text)


def test_empty_output_raises():
    with pytest.raises(SimulationError):
        logic.parse_output("")


def test_parts_add_up_in_either_order():
    clean = parsed("logic_output_clean.log")
    failed = parsed("logic_output_failures.log")
    for parts in ([clean, failed], [failed, clean]):
        total = logic.combine(parts)
        assert (total.failures, total.cases, total.unknown_outputs) == (2, 6, 5)
        assert set(total.failed) == {"cold_lock_n16", "standby_at_trim"}


def test_case_in_two_parts_raises():
    with pytest.raises(SimulationError):
        logic.combine([parsed("logic_output_clean.log"), parsed("logic_output_clean.log")])


# plant parameters

def test_plant_words_of_the_example():
    params = load_params(EXAMPLE)
    words = logic.plant_words(params)
    assert len(words) == 3 * 32 + 3
    assert words[:3] == [5111520000, 5556000000, 5992146000]
    assert words[-3:] == [12_000_000, 250_000_000, 20_000_000]


def test_plant_file_is_hex_words(tmp_path):
    path = tmp_path / "plant.hex"
    logic.write_plant(load_params(EXAMPLE), path)
    lines = path.read_text().splitlines()
    assert len(lines) == 99
    assert int(lines[-2], 16) == 250_000_000


# the plant's ring encoding against the decode's reference

def test_plant_ring_matches_the_decode(tmp_path):
    logic.write_plant(load_params(EXAMPLE), tmp_path / "plant.hex")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ring.vvp"), "-s", "logic_ring_states",
                    str(ROOT / "tb" / "plant.sv"), str(CASES / "logic_ring_states.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "ring.vvp"), f"+plant={tmp_path / 'plant.hex'}"],
                          capture_output=True, text=True, check=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("ring ")]
    assert len(rows) == 896
    for transitions, state, count in rows:
        bits = tuple(int(state[6 - k]) for k in range(7))
        assert bits == tdc_decode.ring_state(int(transitions) % 14)
        counter = tuple((int(count) >> k) & 1 for k in range(6))
        assert tdc_decode.position(bits, counter) == int(transitions)


# end to end

def test_cold_lock_at_16(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path.parent)
    params, result = logic.run(Path(tmp_path.name), EXAMPLE, only="cold_lock_n16")
    assert params["corner"] == "tt"
    assert result.cases == 1
    assert result.passed == ["cold_lock_n16"], result.failed
    assert result.failures == 0
    assert result.unknown_outputs == 0
    assert (tmp_path / "plant.hex").is_file()


def test_unknown_case_fails(tmp_path):
    with pytest.raises(SimulationError):
        logic.run(tmp_path, EXAMPLE, only="cold_lock_n18")


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--params", str(tmp_path / "absent.json")]) != 0


def test_garbled_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--params", str(CASES / "logic_params_short_table.json")]) != 0
