import numpy as np
import pytest

from benches import tdc, tdc_decode
from benches.tdc_decode import DecodeError


def bits(value):
    return tuple((value >> k) & 1 for k in range(6))


def reading_after(transitions):
    """State and counters after TRANSITIONS stage transitions from reset, with no disagreement."""
    phase = transitions % 14
    rising = sum(1 for n in range(1, transitions + 1) if n % 14 == 1) % 64
    falling = sum(1 for n in range(1, transitions + 1) if n % 14 == 8) % 64
    return tdc_decode.ring_state(phase), bits(rising), bits(falling)


# ring phase

def test_reset_state_is_phase_zero():
    assert tdc_decode.ring_phase((0, 1, 0, 1, 0, 1, 0)) == 0


def test_every_phase_round_trips():
    seen = set()
    for phase in range(14):
        state = tdc_decode.ring_state(phase)
        assert tdc_decode.ring_phase(state) == phase
        seen.add(state)
    assert len(seen) == 14


def test_known_phases():
    assert tdc_decode.ring_phase((1, 1, 0, 1, 0, 1, 0)) == 1
    assert tdc_decode.ring_phase((1, 0, 1, 0, 1, 0, 1)) == 7
    assert tdc_decode.ring_phase((0, 0, 1, 0, 1, 0, 1)) == 8
    assert tdc_decode.ring_phase((0, 1, 0, 1, 0, 1, 1)) == 13


@pytest.mark.parametrize("state", [
    (1, 1, 1, 1, 0, 1, 0),
    (0, 1, 1, 1, 0, 1, 0),
    (1, 1, 0, 0, 0, 1, 0),
    (1, 1, 1, 1, 1, 1, 1),
])
def test_garbled_state_raises(state):
    with pytest.raises(DecodeError):
        tdc_decode.ring_phase(state)


@pytest.mark.parametrize("state", [(0, 1, 0, 1, 0, 1), (0, 1, 0, 1, 0, 1, 2), (0, 1, 0, 1, 0, 1, 0, 1)])
def test_malformed_state_raises(state):
    with pytest.raises(DecodeError):
        tdc_decode.ring_phase(state)


# cumulative position

@pytest.mark.parametrize("transitions", list(range(0, 60)) + [881, 895, 896, 897, 1000])
def test_position_counts_every_transition(transitions):
    assert tdc_decode.position(*reading_after(transitions)) == transitions % 896


def test_counter_choice_at_the_rising_edge():
    # parked on s0's rising edge: the state still reads phase 0, but ca has already counted
    state = tdc_decode.ring_state(0)
    assert tdc_decode.position(state, bits(2), bits(1)) == 14
    # state has moved to phase 1, ca has not counted yet: cb decides, so both agree
    state = tdc_decode.ring_state(1)
    assert tdc_decode.position(state, bits(1), bits(1)) == 15
    assert tdc_decode.position(state, bits(2), bits(1)) == 15


def test_counter_choice_at_the_falling_edge():
    state = tdc_decode.ring_state(7)
    assert tdc_decode.position(state, bits(2), bits(2)) == 21
    state = tdc_decode.ring_state(8)
    assert tdc_decode.position(state, bits(2), bits(1)) == 22
    assert tdc_decode.position(state, bits(2), bits(2)) == 22


def test_counter_picked_by_phase_uses_the_right_one():
    # ca and cb disagree by a whole cycle: the answer shows which one was read
    assert tdc_decode.position(tdc_decode.ring_state(5), bits(3), bits(9)) == 14 * 2 + 5
    assert tdc_decode.position(tdc_decode.ring_state(12), bits(3), bits(9)) == 14 * 8 + 12
    assert tdc_decode.position(tdc_decode.ring_state(2), bits(3), bits(9)) == 14 * 9 + 2


def test_counter_bits_are_least_significant_first():
    assert tdc_decode.counter_value((1, 0, 0, 0, 0, 0)) == 1
    assert tdc_decode.counter_value((0, 0, 0, 0, 0, 1)) == 32


@pytest.mark.parametrize("counter", [(1, 0, 0, 0, 0), (1, 0, 0, 0, 0, 2), None])
def test_garbled_counter_raises(counter):
    with pytest.raises((DecodeError, TypeError)):
        tdc_decode.position(tdc_decode.ring_state(5), counter, bits(0))


# stage counts and sign

def test_stage_count_wraps():
    assert tdc_decode.stage_count(890, 4) == 10
    assert tdc_decode.stage_count(4, 890) == 886
    assert tdc_decode.stage_count(100, 433) == 333


def test_stage_counts_from_readings():
    assert tdc_decode.stage_counts([0, 8, 17, 25]) == [8, 9, 8]
    assert tdc_decode.stage_counts([880, 10]) == [26]


@pytest.mark.parametrize("positions", [[], [5]])
def test_stage_counts_need_a_baseline(positions):
    with pytest.raises(DecodeError):
        tdc_decode.stage_counts(positions)


def test_stage_count_rejects_out_of_range():
    with pytest.raises(DecodeError):
        tdc_decode.stage_count(0, 896)


def test_signed_error():
    assert tdc_decode.signed_error(9, 1) == 9
    assert tdc_decode.signed_error(9, 0) == -9
    with pytest.raises(DecodeError):
        tdc_decode.signed_error(9, 2)


def test_phase_error_units():
    # a quarter of the reference period is 256 units whatever N_ref is
    assert tdc_decode.phase_error_units(83, 1, 332) == 255
    assert tdc_decode.phase_error_units(83, 0, 332) == -256
    assert tdc_decode.phase_error_units(166, 1, 664) == 255
    with pytest.raises(DecodeError):
        tdc_decode.phase_error_units(10, 1, 0)


# waveform measurements

def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(tdc.crossings(time, values, 0.25, True), [0.25, 2.25])
    assert np.allclose(tdc.crossings(time, values, 0.25, False), [1.75, 3.75])


def test_crossings_need_matching_arrays():
    with pytest.raises(Exception):
        tdc.crossings([0.0, 1.0], [0.0], 0.5, True)


def test_bits_at_threshold_and_range():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.7, 0.0])
    assert tdc.bits_at(time, values, [0.2, 1.0, 1.8], 0.35) == [0, 1, 0]
    with pytest.raises(Exception):
        tdc.bits_at(time, values, [2.5], 0.35)


def test_sweep_steps():
    assert tdc.sweep_steps([14, 14, 15, 15, 16]) == (1.0, True)
    assert tdc.sweep_steps([14, 15, 14, 15]) == (1.0, False)
    assert tdc.sweep_steps([14, 16, 16]) == (2.0, True)
    assert tdc.sweep_steps([16, 14]) == (2.0, False)
    with pytest.raises(ValueError):
        tdc.sweep_steps([14])


def test_shaping_error_known_answer():
    lsb = 12.0
    windows = [100.0] * 12
    # first-order shaped counts: the running sum tracks time within one stage
    exact = np.cumsum(windows) / lsb
    counts = np.diff(np.concatenate([[0.0], np.floor(exact)]))
    assert tdc.shaping_error(counts, windows, lsb) < 1.0
    # counts truncated afresh every window drift away
    counts = np.floor(np.array(windows) / lsb)
    assert tdc.shaping_error(counts, windows, lsb) == pytest.approx(12 * (100 / 12 - 8))
    # a constant window offset is removed when given
    counts = np.diff(np.concatenate([[0.0], np.floor(np.cumsum(np.array(windows) + 6.0) / lsb)]))
    assert tdc.shaping_error(counts, windows, lsb, offset=6.0) < 1.0
    assert tdc.shaping_error(counts, windows, lsb) > 5.0


def test_shaping_error_rejects_bad_input():
    with pytest.raises(ValueError):
        tdc.shaping_error([8, 8], [100.0], 12.0)
    with pytest.raises(ValueError):
        tdc.shaping_error([8], [100.0], 0.0)


def test_minimum_window():
    skews = [0, 4, 8, 12, 16, 20]
    assert tdc.minimum_window(skews, [0.0, 0.1, 0.2, 0.5, 0.6, 0.7], 0.35) == 12
    assert tdc.minimum_window(skews[::-1], [0.7, 0.6, 0.5, 0.2, 0.1, 0.0], 0.35) == 12
    # a pulse that passes once below a failing skew does not count
    assert tdc.minimum_window(skews, [0.0, 0.5, 0.2, 0.5, 0.6, 0.7], 0.35) == 12
    with pytest.raises(ValueError):
        tdc.minimum_window(skews, [0.0] * 6, 0.35)


# runs read from waveforms

def synthetic_run(tmp_path, samples):
    """A wave file with the bench's probes; SAMPLES maps a probe to its level, REF toggles once."""
    time = np.linspace(0.0, 4e-9, 401)
    columns = [time]
    for probe in tdc.PROBES:
        if probe == "ref":
            columns.append(np.where((time > 1e-9) & (time < 3e-9), 0.7, 0.0))
        else:
            columns.append(np.full_like(time, 0.7 * samples.get(probe, 0)))
    path = tmp_path / "wave.txt"
    header = " ".join(["time"] + [f"v({probe})" for probe in tdc.PROBES])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return tdc.waveform_run(path, 0.7, -1e-5)


def test_readings_decode_a_known_state(tmp_path):
    state = tdc_decode.ring_state(5)
    levels = {f"s{i}": bit for i, bit in enumerate(state)}
    levels.update({"ca1": 1, "cb0": 1, "sign": 1})
    run = synthetic_run(tmp_path, levels)
    _, falls = tdc.ref_edges(run)
    assert np.allclose(falls, [3e-9], atol=2e-11)
    reading = tdc.closed_readings(run, falls)[0]
    assert reading.position == 14 * (2 - 1) + 5
    assert reading.sign == 1


def test_open_window_at_a_sample_raises(tmp_path):
    run = synthetic_run(tmp_path, {"busy": 1})
    _, falls = tdc.ref_edges(run)
    with pytest.raises(tdc.SimulationError):
        tdc.closed_readings(run, falls)


def test_garbled_state_in_a_run_raises(tmp_path):
    run = synthetic_run(tmp_path, {"s0": 1, "s1": 1, "s2": 1, "s3": 1, "s5": 1})
    _, falls = tdc.ref_edges(run)
    with pytest.raises(DecodeError):
        tdc.positions_at_falls(run, falls)


def test_missing_or_foreign_wave_file_raises(tmp_path):
    with pytest.raises(tdc.SimulationError):
        tdc.waveform_run(tmp_path / "none.txt", 0.7, 0.0)
    path = tmp_path / "other.txt"
    np.savetxt(path, np.zeros((3, 3)), header="time v(a) v(b)", comments="")
    with pytest.raises(tdc.SimulationError):
        tdc.waveform_run(path, 0.7, 0.0)


def test_cells_include_leaves_and_kit():
    cells = tdc.tdc_cells()
    assert {"gated_ring", "cycle_counter", "toggle_flop", "pfd_window"} <= set(cells)
    assert "DFFASRHQNx1_ASAP7_75t_R" in cells and "BUFx2_ASAP7_75t_R" in cells
