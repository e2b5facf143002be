import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from benches import tdc, tdc_decode
from benches.tdc_decode import DecodeError


def bits(value):
    return tuple((value >> k) & 1 for k in range(6))


def reading_after(transitions):
    """State and count after TRANSITIONS stage transitions from reset, s0's tap on time."""
    phase = transitions % 14
    rising = sum(1 for n in range(1, transitions + 1) if n % 14 == 1) % 64
    return tdc_decode.ring_state(phase), bits(rising)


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
    (0, 0, 1, 1, 0, 0, 1),
    (0, 0, 0, 0, 0, 0, 0),
    (0, 1, 1, 1, 0, 0, 0),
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


def test_s0_tap_late_on_its_rising_edge():
    # s1 has followed s0 but s0's tap is still under its upper threshold and nothing is counted
    state = (0, 0, 0, 1, 0, 1, 0)
    assert tdc_decode.ring_phase(state) == 2
    assert tdc_decode.position(state, bits(1)) == 16
    assert tdc_decode.position(state, bits(0)) == 2


def test_s0_tap_late_on_its_falling_edge():
    # s1 has flipped back but s0's tap is still over its lower threshold
    state = (1, 1, 1, 0, 1, 0, 1)
    assert tdc_decode.ring_phase(state) == 9
    assert tdc_decode.position(state, bits(6)) == 14 * 5 + 9


def test_s0_bit_breaks_the_ties():
    assert tdc_decode.position(tdc_decode.ring_state(0), bits(3)) == 42
    assert tdc_decode.position(tdc_decode.ring_state(1), bits(3)) == 29
    assert tdc_decode.position(tdc_decode.ring_state(7), bits(3)) == 35
    assert tdc_decode.position(tdc_decode.ring_state(8), bits(3)) == 36


def test_count_moves_position_by_whole_cycles():
    state = tdc_decode.ring_state(5)
    assert tdc_decode.position(state, bits(2)) == 14 + 5
    assert tdc_decode.position(state, bits(9)) == 14 * 8 + 5
    assert tdc_decode.position(state, bits(0)) == 896 - 14 + 5


def test_counter_bits_are_least_significant_first():
    assert tdc_decode.counter_value((1, 0, 0, 0, 0, 0)) == 1
    assert tdc_decode.counter_value((0, 0, 0, 0, 0, 1)) == 32


@pytest.mark.parametrize("counter", [(1, 0, 0, 0, 0), (1, 0, 0, 0, 0, 2), None])
def test_garbled_counter_raises(counter):
    with pytest.raises((DecodeError, TypeError)):
        tdc_decode.position(tdc_decode.ring_state(5), counter)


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


def test_sweep_deviation_of_clean_steps_is_zero():
    assert tdc.sweep_deviation([14, 14, 14, 15, 15, 15, 15]) == 0
    assert tdc.sweep_deviation([21, 21, 21, 21, 21, 22, 22]) == 0
    assert tdc.sweep_deviation([15, 15, 15, 15]) == 0


def test_sweep_deviation_sees_a_bubble_and_a_lost_cycle():
    # one step back and forth stays within one LSB, a whole ring cycle does not
    assert tdc.sweep_deviation([14, 15, 14, 15, 15]) == 1
    assert tdc.sweep_deviation([14, 14, 29, 15, 15]) == 7
    assert tdc.sweep_deviation([15, 15, 1, 1, 1]) == 7
    # a step of two is one LSB from the best unit step, up or down
    assert tdc.sweep_deviation([14, 14, 16, 16]) == 1
    assert tdc.sweep_deviation([16, 16, 14, 14]) == 1
    assert tdc.sweep_deviation([14, 14, 17, 17]) == 1
    assert tdc.sweep_deviation([14, 14, 18, 18]) == 2


def test_sweep_deviation_about_the_placed_positions():
    assert tdc.sweep_deviation([14, 14, 14, 15, 15, 15], 14) == 0
    assert tdc.sweep_deviation([21, 21, 22, 22], 21) == 0
    # the ff_cold sweep with 16 in its last windows
    assert tdc.sweep_deviation([14, 14, 14, 14, 15, 15, 15, 15, 15, 16, 16], 14) == 1
    # a counter clocked from the ring: a clean step far from the placed positions, and a whole cycle more
    assert tdc.sweep_deviation([2, 2, 2, 2, 2, 2], 14) == 12
    assert tdc.sweep_deviation([2, 2, 2, 2, 2, 2]) == 0
    assert tdc.sweep_deviation([14, 28, 28, 28, 15, 15], 14) == 13
    assert tdc.sweep_deviation([8, 9, 9, 9, 9, 10], 21) == 13


def test_sweep_deviation_rejects_bad_input():
    with pytest.raises(ValueError):
        tdc.sweep_deviation([14])
    with pytest.raises(ValueError):
        tdc.sweep_deviation([14, float("nan"), 15])


def shaped(windows, lsb, offset, residue=0.3):
    exact = np.cumsum(np.asarray(windows) + offset) / lsb + residue
    return np.diff(np.concatenate([[np.floor(residue)], np.floor(exact)]))


@pytest.mark.parametrize("offset", [0.0, 2.5, 6.0, 8.5])
def test_shaping_fit_of_a_first_order_shaper(offset):
    windows = tdc.shaping_windows(10.0)
    error, fitted = tdc.shaping_fit(shaped(windows, 10.0, offset), windows, 10.0)
    assert error <= 0.5
    assert fitted == pytest.approx(offset, abs=1.0)


# an offset that puts one half's fractions on a stage boundary (a quarter stage from 0 or 1) hides it
@pytest.mark.parametrize("offset", [0.0, 1.5, 6.0, 8.5])
def test_shaping_fit_sees_a_quantiser_that_forgets_its_residue(offset):
    windows = tdc.shaping_windows(10.0)
    counts = np.floor((windows + offset) / 10.0)
    error, _ = tdc.shaping_fit(counts, windows, 10.0)
    assert error > 1.5


def test_shaping_windows_are_fixed_and_dithered():
    windows = tdc.shaping_windows(10e-12)
    assert len(windows) >= 32
    assert np.array_equal(windows, tdc.shaping_windows(10e-12))
    fractions = ((windows - tdc.SHAPING_BASE) / 10e-12) % 1
    assert np.all(fractions[:16] > 0.7) and np.all(fractions[16:] < 0.3)
    assert len(set(np.round(windows * 1e12))) > 12


def test_shaping_fit_sees_a_lost_cycle():
    windows = tdc.shaping_windows(10.0)
    counts = shaped(windows, 10.0, 6.0)
    counts[16] += 14
    error, _ = tdc.shaping_fit(counts, windows, 10.0)
    assert error > 5.0


def test_shaping_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        tdc.shaping_fit([8, 8, 8], [100.0, 100.0], 12.0)
    with pytest.raises(ValueError):
        tdc.shaping_fit([8, 8, 8], [100.0, 100.0, 100.0], 0.0)


def test_parked_errors_known_answer():
    # 10 ps stages and 14 ps lost a window: a 254 ps window reads 24 stages
    errors = tdc.parked_errors([24, 38, 23], [254e-12, 254e-12, 254e-12], -14e-12, 10e-12)
    assert errors == pytest.approx([0.0, 14.0, -1.0])
    with pytest.raises(ValueError):
        tdc.parked_errors([24], [254e-12], 0.0, 0.0)
    with pytest.raises(ValueError):
        tdc.parked_errors([], [], 0.0, 10e-12)


def test_sweep_scale_from_the_two_edges():
    skews = [150e-12, 151e-12, 152e-12, 220e-12, 221e-12, 222e-12]
    # edges at 150.5 and 221.5 ps, seven stages apart
    lsb, dead = tdc.sweep_scale(skews, [14, 15, 15, 21, 21, 22], 3)
    assert lsb == pytest.approx(71e-12 / 7, rel=1e-9, abs=0)
    assert dead == pytest.approx(150.5e-12 - 15 * lsb, rel=1e-9, abs=0)
    # a step of two at the counted edge still marks it
    lsb, _ = tdc.sweep_scale(skews, [14, 16, 16, 20, 21, 22], 3)
    assert lsb == pytest.approx(71e-12 / 7, rel=1e-9, abs=0)
    with pytest.raises(tdc.SimulationError):
        tdc.sweep_scale(skews, [15, 15, 15, 21, 21, 22], 3)
    with pytest.raises(tdc.SimulationError):
        tdc.sweep_scale(skews, [14, 15, 15, 20, 21, 21], 3)


def test_short_lsb_is_a_detail_that_a_broken_sweep_leaves_unmeasured():
    skews = [150e-12, 151e-12, 152e-12, 220e-12, 221e-12, 222e-12]
    # rising edge between 150 and 151 ps, falling between 221 and 222 ps, seven stages apart
    assert tdc.short_lsb_detail(skews, [14, 15, 15, 21, 21, 22], 3) == pytest.approx(71 / 7)
    # a counter clocked from the ring reads a whole cycle more from the first window on
    assert tdc.short_lsb_detail(skews, [28, 28, 28, 21, 21, 22], 3) == (
        "not measured: the sweep did not cross position 15")
    assert tdc.short_lsb_detail(skews, [14, 15, 15, 20, 20, 21], 3).startswith("not measured")


def test_edge_estimate_from_two_windows():
    assert tdc.edge_estimate([160.0, 168.0], [14, 16], 15) == pytest.approx(164.0)
    assert tdc.edge_estimate([250.0, 258.0], [22, 22], 22) == pytest.approx(246.0)
    assert tdc.edge_estimate([250.0, 258.0], [20, 21], 22) == pytest.approx(262.0)
    assert tdc.edge_estimate([160.0, 168.0], [14, 15], 15) == pytest.approx(164.0)
    with pytest.raises(ValueError):
        tdc.edge_estimate([168.0, 160.0], [14, 16], 15)


# the rising sweep at ff_cold: the first counted window parks s0 under the last uncounted one
FF_COLD_WINDOWS = [92.26e-12 + k * 1e-12 for k in range(8)]
FF_COLD_COUNTS = [14, 14, 15, 15, 15, 15, 15, 16]
FF_COLD_LEVELS = [0.3865, 0.4439, 0.4277, 0.4733, 0.5268, 0.5555, 0.5934, 0.6132]


def test_threshold_levels_are_symmetric_about_a_known_threshold():
    levels = tdc.threshold_levels(0.4964)
    assert levels == pytest.approx([0.4814, 0.4864, 0.4914, 0.4964, 0.5014, 0.5064, 0.5114])
    assert sum(level < 0.4964 - 1e-9 for level in levels) == sum(level > 0.4964 + 1e-9 for level in levels) == 3


def test_park_windows_cross_the_threshold_and_the_counted_edge():
    windows = tdc.park_windows(FF_COLD_WINDOWS, FF_COLD_COUNTS, FF_COLD_LEVELS, 0.4964)
    assert len(windows) == 16 and windows == sorted(windows)
    levels = np.interp(windows[-7:], FF_COLD_WINDOWS[2:], FF_COLD_LEVELS[2:])
    assert levels == pytest.approx(tdc.threshold_levels(0.4964), abs=1e-6)
    # three on the uncounted side of the step, the nearest at the last uncounted window
    uncounted = [w for w in windows if w <= FF_COLD_WINDOWS[1]]
    assert len(uncounted) == 3 and uncounted[-1] == pytest.approx(FF_COLD_WINDOWS[1], abs=1e-16)
    assert np.interp(uncounted, FF_COLD_WINDOWS[:2], FF_COLD_LEVELS[:2]) == pytest.approx([0.4339, 0.4389, 0.4439])
    counted = [w for w in windows if FF_COLD_WINDOWS[2] <= w < FF_COLD_WINDOWS[3]]
    assert counted[0] == pytest.approx(FF_COLD_WINDOWS[2], abs=1e-16)
    # three split the picosecond in which the count steps
    inside = [w for w in windows if FF_COLD_WINDOWS[1] < w < FF_COLD_WINDOWS[2]]
    assert inside == pytest.approx([93.51e-12, 93.76e-12, 94.01e-12], abs=1e-16)


def test_park_windows_cross_a_step_that_parks_higher():
    # a tap that counts late parks the first counted window above the last uncounted one
    windows = tdc.park_windows([160e-12, 161e-12, 162e-12, 163e-12], [14, 14, 15, 15], [0.38, 0.44, 0.46, 0.52], 0.45)
    # levels the threshold shares with the edge's are placed once: 430 to 470 mV in 5 mV steps, and the
    # windows that split the edge's picosecond fall on those across it
    assert len(windows) == 9
    assert sorted(windows)[4] == pytest.approx(161.5e-12, abs=1e-16)
    assert sum(161e-12 < w < 162e-12 for w in windows) == 3


def test_counted_edge_window_is_the_middle_of_the_step():
    assert tdc.counted_edge_window(FF_COLD_WINDOWS, FF_COLD_COUNTS) == pytest.approx(93.76e-12, abs=1e-16)
    assert tdc.counted_edge_window([1.0, 2.0, 3.0], [14, 14, 16]) == pytest.approx(2.5)
    with pytest.raises(tdc.SimulationError):
        tdc.counted_edge_window([1.0, 2.0], [15, 15])


def test_park_windows_fail_without_the_edge_or_the_reach():
    with pytest.raises(tdc.NoEdge):
        tdc.park_windows([160e-12, 161e-12], [14, 14], [0.40, 0.44], 0.45)
    with pytest.raises(tdc.NoEdge):
        tdc.park_windows([160e-12, 161e-12], [15, 16], [0.44, 0.50], 0.45)
    # a counter clocked from the ring reads a whole cycle early near the edge
    with pytest.raises(tdc.NoEdge):
        tdc.park_windows(FF_COLD_WINDOWS, [14, 14, 28, 28, 15, 15, 15, 16], FF_COLD_LEVELS, 0.4964)
    # the counted windows stop short of the threshold's upper levels
    with pytest.raises(tdc.SimulationError):
        tdc.park_windows(FF_COLD_WINDOWS[:4], FF_COLD_COUNTS[:4], FF_COLD_LEVELS[:4], 0.4964)
    # one uncounted window leaves no room for three levels under the step
    with pytest.raises(tdc.SimulationError):
        tdc.park_windows(FF_COLD_WINDOWS[1:], FF_COLD_COUNTS[1:], FF_COLD_LEVELS[1:], 0.4964)
    with pytest.raises(ValueError):
        tdc.park_windows(FF_COLD_WINDOWS, FF_COLD_COUNTS[:-1], FF_COLD_LEVELS, 0.4964)


def test_parked_edge_needs_first_counts_that_differ():
    parked = [0.434, 0.439, 0.444, 0.428, 0.481, 0.486, 0.491, 0.496, 0.501, 0.506, 0.511]
    with pytest.raises(tdc.SimulationError):
        tdc.parked_edge_checked([15] * 11, parked, 0.4964)
    with pytest.raises(tdc.SimulationError):
        tdc.parked_edge_checked([14] * 11, parked, 0.4964)
    tdc.parked_edge_checked([14, 14, 14] + [15] * 8, parked, 0.4964)
    tdc.parked_edge_checked([15] * 10 + [14], parked, 0.4964)


def test_parked_edge_needs_three_levels_on_each_side():
    counts = [14, 14, 15, 15, 15, 15, 15]
    with pytest.raises(tdc.SimulationError):
        tdc.parked_edge_checked(counts, [0.454, 0.459, 0.466, 0.473, 0.481, 0.488, 0.496], 0.4964)
    with pytest.raises(tdc.SimulationError):
        tdc.parked_edge_checked(counts, [0.490, 0.497, 0.50, 0.51, 0.52, 0.53, 0.54], 0.4964)
    tdc.parked_edge_checked(counts, [0.481, 0.486, 0.491, 0.496, 0.501, 0.506, 0.511], 0.4964)
    with pytest.raises(ValueError):
        tdc.parked_edge_checked([], [], 0.4964)
    with pytest.raises(ValueError):
        tdc.parked_edge_checked(counts, [0.48, 0.49], 0.4964)


def sweep_like(windows, counts, levels, step):
    return types.SimpleNamespace(windows=list(windows), counts=list(counts), levels=list(levels), step=step,
                                 stats={"max_step_ps": step * 1e12}, name="")


def test_a_stalled_park_is_placed_again_from_a_sweep_at_the_smaller_step(tmp_path, monkeypatch):
    calls = []
    sweep_4ps = sweep_like(FF_COLD_WINDOWS, [14, 14, 14, 15, 15, 15, 15, 16],
                           [0.3865, 0.4439, 0.4700, 0.4733, 0.5268, 0.5555, 0.5934, 0.6132], 4e-12)

    def simulate(slots, corner, folder, name, period, steps):
        calls.append((name, steps, [slot.window for slot in slots]))
        if name == "park" and steps == (5e-12,):
            (Path(folder)).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "park.log").write_text("timestep too small\n")
            raise tdc.Stalled("run park: stalled")
        return sweep_4ps if name == "resweep1" else types.SimpleNamespace(step=steps[0], name=name)

    monkeypatch.setattr(tdc, "simulate", simulate)
    monkeypatch.setattr(tdc, "sweep_result", lambda run, count: (None, run.counts[:count], run.levels[:count]))
    sweep = sweep_like(FF_COLD_WINDOWS, FF_COLD_COUNTS, FF_COLD_LEVELS, 5e-12)
    park, first, resweeps = tdc.parked_run(tdc.Corner(), tmp_path, FF_COLD_WINDOWS, sweep, 0.4964)
    assert [(name, steps) for name, steps, _ in calls] == [("park", (5e-12,)), ("resweep1", (4e-12, 2e-12)),
                                                          ("park", (4e-12,))]
    # the sweep again is centred on the counted edge that the first sweep found
    centred = [93.76e-12 + (k - 5) * 1e-12 for k in range(8)]
    assert calls[1][2] == pytest.approx(centred, abs=1e-18) and resweeps == [sweep_4ps]
    assert first == tdc.park_windows(centred, sweep_4ps.counts, sweep_4ps.levels, 0.4964)
    assert first != calls[0][2][0::2] and park.step == 4e-12
    assert (tmp_path / "park" / "park.stalled-5ps.log").is_file()


def test_a_sweep_short_of_the_levels_is_run_again_about_the_edge(tmp_path, monkeypatch):
    # the rising sweep at tt found the counted edge at its ninth window of eleven
    windows = [113.06e-12 + k * 1e-12 for k in range(11)]
    counts = [14] * 9 + [15, 15]
    levels = [0.2262, 0.2609, 0.2788, 0.2937, 0.3144, 0.3622, 0.4093, 0.4329, 0.4511, 0.4227, 0.4682]
    again = sweep_like(windows, [14] * 5 + [15] * 6, [0.36, 0.41, 0.43, 0.44, 0.45, 0.42, 0.47, 0.52, 0.56, 0.6, 0.62],
                       5e-12)
    calls = []

    def simulate(slots, corner, folder, name, period, steps):
        calls.append((name, steps, [slot.window for slot in slots]))
        return again if name.startswith("resweep") else types.SimpleNamespace(step=steps[0], name=name)

    monkeypatch.setattr(tdc, "simulate", simulate)
    monkeypatch.setattr(tdc, "sweep_result", lambda run, count: (None, run.counts[:count], run.levels[:count]))
    with pytest.raises(tdc.OutOfReach):
        tdc.park_windows(windows, counts, levels, 0.4725)
    park, first, resweeps = tdc.parked_run(tdc.Corner(), tmp_path, windows, sweep_like(windows, counts, levels, 5e-12),
                                           0.4725)
    assert [(name, steps) for name, steps, _ in calls] == [("resweep1", (5e-12, 4e-12, 2e-12)), ("park", (5e-12,))]
    assert calls[0][2] == pytest.approx([116.56e-12 + k * 1e-12 for k in range(11)], abs=1e-18)
    assert resweeps == [again] and len(first) * 2 == len(calls[1][2])
    # a sweep centred on the edge that still falls short fails
    again.levels = [0.36, 0.41, 0.43, 0.44, 0.45, 0.42, 0.43, 0.44, 0.45, 0.46, 0.465]
    calls.clear()
    with pytest.raises(tdc.OutOfReach):
        tdc.parked_run(tdc.Corner(), tmp_path, windows, sweep_like(windows, counts, levels, 5e-12), 0.4725)
    assert [name for name, _, _ in calls] == ["resweep1"]


def test_a_park_that_stalls_at_the_last_step_fails(tmp_path, monkeypatch):
    def simulate(slots, corner, folder, name, period, steps):
        if name == "park":
            raise tdc.Stalled("run park: stalled")
        return sweep_like(FF_COLD_WINDOWS, FF_COLD_COUNTS, FF_COLD_LEVELS, steps[0])

    monkeypatch.setattr(tdc, "simulate", simulate)
    monkeypatch.setattr(tdc, "sweep_result", lambda run, count: (None, run.counts[:count], run.levels[:count]))
    with pytest.raises(tdc.Stalled):
        tdc.parked_run(tdc.Corner(), tmp_path, FF_COLD_WINDOWS,
                       sweep_like(FF_COLD_WINDOWS, FF_COLD_COUNTS, FF_COLD_LEVELS, 5e-12), 0.4964)


def test_dead_zone_is_the_longest_window_that_reads_nothing():
    skews = [12e-12, 22e-12, 32e-12, 42e-12, 52e-12]
    assert tdc.dead_zone(skews, [0, 0, 0, 2, 3]) == pytest.approx(32e-12)
    assert tdc.dead_zone(skews, [0, 1, 2, 2, 3]) == pytest.approx(12e-12)
    assert tdc.dead_zone(skews, [4, 5, 5, 5, 6]) == 0.0


def test_dead_zone_rejects_a_broken_sweep():
    skews = [12e-12, 22e-12, 32e-12]
    with pytest.raises(tdc.SimulationError):
        tdc.dead_zone(skews, [0, 2, 0])
    with pytest.raises(tdc.SimulationError):
        tdc.dead_zone(skews, [0, 0, 0])
    with pytest.raises(ValueError):
        tdc.dead_zone([22e-12, 12e-12, 32e-12], [0, 0, 1])
    with pytest.raises(ValueError):
        tdc.dead_zone(skews, [0, 1])
    with pytest.raises(ValueError):
        tdc.dead_zone([12e-12], [0])


def test_locate_run_carries_the_dead_zone_windows():
    slots = tdc.locate_slots()
    assert slots[0].window == tdc.LOCATE_WINDOW
    assert [slot.window for slot in slots[1:]] == tdc.DEAD_ZONE_WINDOWS
    assert tdc.DEAD_ZONE_WINDOWS[0] == pytest.approx(20e-12) and tdc.DEAD_ZONE_WINDOWS[-1] == pytest.approx(120e-12)
    assert all(slot.reset_after for slot in slots)


def test_slot_params_fill_every_slot():
    lines = tdc.slot_params([tdc.Slot(window=100e-12), tdc.Slot(trim=True, reset_after=True)], 12e-9, 5e-12)
    assert lines[0] == ".param period=4e-09 high=2e-09 stop=1.2e-08 maxstep=5e-12"
    div = lines[1].split()
    assert div[1] == "div1=1e-10" and div[2] == "div2=0" and len(div) == tdc.SLOTS + 1
    assert lines[2].split()[1:3] == ["has1=1", "has2=0"]
    assert lines[3].split()[1:3] == ["trim1=0", "trim2=1"]
    assert lines[4].split()[1:3] == ["reset1=0", "reset2=1"]


def test_slot_params_reject_bad_slots():
    with pytest.raises(ValueError):
        tdc.slot_params([], 1e-9, 5e-12)
    with pytest.raises(ValueError):
        tdc.slot_params([tdc.Slot()] * (tdc.SLOTS + 1), 1e-9, 5e-12)
    with pytest.raises(ValueError):
        tdc.slot_params([tdc.Slot(window=3e-9)], 1e-9, 5e-12)
    with pytest.raises(ValueError):
        tdc.slot_params([tdc.Slot(window=100e-12)], 1e-9, 5e-12, period=2e-9)


def test_every_run_samples_where_the_loop_does():
    for period in (tdc.REF_PERIOD, tdc.SHORT_PERIOD):
        assert tdc.ref_fall(3, period) - tdc.ref_rise(3, period) == pytest.approx(2e-9)
    assert tdc.ref_rise(3, tdc.SHORT_PERIOD) == pytest.approx(tdc.FIRST_REF + 3 * 2.6e-9)


def test_simulator_stats_read_the_log():
    log = "Total analysis time (seconds) = 12.5\nTransient timepoints = 812\nTransient iterations = 2301\n"
    assert tdc.simulator_stats(log) == {"cpu_s": 12.5, "steps": 812.0, "iterations": 2301.0}
    assert tdc.simulator_stats("nothing here") == {}


# runs read from waveforms

def synthetic_run(tmp_path, samples):
    """A wave file with the bench's probes; SAMPLES maps a probe to its level, REF rises at 3 ns and falls at 5 ns."""
    time = np.linspace(0.0, 6e-9, 601)
    columns = [time]
    for probe in tdc.PROBES:
        if probe == "ref":
            columns.append(np.where((time > 3e-9) & (time < 5e-9), 0.7, 0.0))
        else:
            columns.append(np.full_like(time, 0.7 * samples.get(probe, 0)))
    path = tmp_path / "wave.txt"
    header = " ".join(["time"] + [f"v({probe})" for probe in tdc.PROBES])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return tdc.waveform_run(path, 0.7, -1e-5)


def test_readings_decode_a_known_state(tmp_path):
    state = tdc_decode.ring_state(5)
    levels = {f"s{i}": bit for i, bit in enumerate(state)}
    levels.update({"ca1": 1, "sign": 1})
    run = synthetic_run(tmp_path, levels)
    assert np.allclose(tdc.slot_samples(run, [0]), [2.5e-9, 5e-9], atol=2e-11)
    reading = tdc.readings(run, [5e-9])[0]
    assert reading.position == 14 * (2 - 1) + 5
    assert reading.sign == 1


def test_baseline_must_be_the_reset_state(tmp_path):
    run = synthetic_run(tmp_path, {"ca0": 1, "s0": 1, "s1": 1, "s3": 1, "s5": 1})
    with pytest.raises(tdc.SimulationError):
        tdc.baseline_checked(run, 1)


def test_open_window_at_a_sample_raises(tmp_path):
    run = synthetic_run(tmp_path, {"busy": 1})
    with pytest.raises(tdc.SimulationError):
        tdc.closed_positions(run, [5e-9])


def test_garbled_state_in_a_run_raises(tmp_path):
    run = synthetic_run(tmp_path, {"sign": 1})
    with pytest.raises(DecodeError):
        tdc.closed_positions(run, [5e-9])


def test_missing_or_foreign_wave_file_raises(tmp_path):
    with pytest.raises(tdc.SimulationError):
        tdc.waveform_run(tmp_path / "none.txt", 0.7, 0.0)
    path = tmp_path / "other.txt"
    np.savetxt(path, np.zeros((3, 3)), header="time v(a) v(b)", comments="")
    with pytest.raises(tdc.SimulationError):
        tdc.waveform_run(path, 0.7, 0.0)


def test_cells_are_the_projects_own():
    cells = tdc.tdc_cells()
    assert {"gated_ring", "cycle_counter", "toggle_flop", "reset_flop", "schmitt_tap", "pfd_window"} <= set(cells)
    assert not any(cell.endswith("_ASAP7_75t_R") for cell in cells)


def test_main_prints_the_figures_of_a_bench_without_its_park_run(capsys, monkeypatch):
    class Skipped:
        def __init__(self, corner, folder, workers):
            self.sources, self.costs, self.details, self.stage = {"tdc_sweep_step_lsb": "sweep"}, {}, {}, "park"
            self.missing = {"tdc_parked_error_lsb": "no park run, since the rising sweep read [14, 28, 15]"}

        def run(self):
            return {"tdc_sweep_step_lsb": 7.0}

    monkeypatch.setattr(tdc, "Bench", Skipped)
    monkeypatch.setenv("ISHLOCK_WORKERS", "1")
    lowered = []
    monkeypatch.setattr(tdc, "background_priority", lambda: lowered.append(True))
    assert tdc.main(["--corner", "tt"]) == 0
    assert lowered == [True]
    out, err = capsys.readouterr()
    assert "tdc_sweep_step_lsb = 7" in out and "tdc_parked_error_lsb" not in out
    assert "tdc_parked_error_lsb not measured: no park run" in err


def test_main_rejects_a_bad_command_line(capsys):
    assert tdc.main(["--corners", "tt"]) == 2
    assert tdc.main(["--corner"]) == 2


@pytest.mark.parametrize("name", ["tdc_counter_clock.patch", "tdc_reset_delay.patch"])
def test_fault_patches_apply_and_say_what_they_are(name):
    path = tdc.ROOT / "tests" / "faults" / name
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(path)], cwd=tdc.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("log_text, runs", [
    ("Warning: singular matrix\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\n", 3),
    ("Error: unknown subckt tdc\n", 1),
])
def test_a_stalled_run_is_retried_at_smaller_steps(tmp_path, monkeypatch, log_text, runs):
    steps = []

    def deck(folder, name, title, corner, body, **kwargs):
        steps.append(body.split("maxstep=")[1].split()[0])
        return tmp_path / f"{name}.sp"

    def ngspice(path, plan):
        assert Path(plan).is_file()
        Path(path).with_suffix(".log").write_text(log_text)
        raise tdc.SimulationError("ngspice: Warning: singular matrix")

    monkeypatch.setattr(tdc, "write_deck", deck)
    monkeypatch.setattr(tdc, "run_paced", ngspice)
    with pytest.raises(tdc.SimulationError) as raised:
        tdc.simulate([tdc.Slot(window=100e-12)], tdc.Corner(), tmp_path, "shaping")
    assert isinstance(raised.value, tdc.Stalled) == (runs == 3)
    assert steps == ["5e-12", "4e-12", "2e-12"][:runs]
    kept = sorted(path.name for path in tmp_path.glob("shaping.stalled-*.log"))
    assert kept == ["shaping.stalled-4ps.log", "shaping.stalled-5ps.log"][:runs - 1]


# long steps between the TDC's busy spans

def test_busy_spans_cover_each_source_edge_and_window():
    slots = [tdc.Slot(window=150e-12, reset_after=True), tdc.Slot(window=-50e-12, trim=True)]
    spans = tdc.busy_spans(slots, tdc.SHORT_PERIOD)
    rise = tdc.ref_rise(0, tdc.SHORT_PERIOD)
    low = tdc.SHORT_PERIOD - tdc.REF_HIGH
    inside = lambda t: any(a <= t <= b for a, b in spans)
    for t in (0.0, tdc.RELEASE, tdc.ENABLE, rise - 20e-12, rise + 150e-12 + tdc.BUSY_SETTLE - 1e-12,
              rise + 150e-12 + tdc.SHORT_PERIOD / 4,
              rise + tdc.REF_HIGH, rise + tdc.REF_HIGH + 0.3 * low, rise + tdc.REF_HIGH + 0.7 * low,
              tdc.ref_rise(1, tdc.SHORT_PERIOD) - 50e-12, tdc.ref_rise(1, tdc.SHORT_PERIOD) - 0.8 * low):
        assert inside(t), t
    assert not inside(rise + 1.5e-9) and not inside(tdc.ref_rise(1, tdc.SHORT_PERIOD) + 1.2e-9)
    assert all(b > a for a, b in spans) and all(b[0] > a[1] for a, b in zip(spans, spans[1:]))


def test_step_plan_leaves_no_source_edge_in_an_idle_span():
    slots = tdc.shaping_slots(10e-12)
    stop = tdc.ref_fall(len(slots) - 1) + 0.2e-9
    plan = tdc.step_plan(slots, stop)
    assert plan["step"] == tdc.IDLE_STEP and plan["idle"]
    busy = tdc.busy_spans(slots)
    for k in range(len(slots)):
        for edge in (tdc.ref_rise(k), tdc.ref_fall(k), tdc.ref_rise(k) + slots[k].window):
            assert not any(a < edge < b for a, b in plan["idle"])
    idle = sum(b - a for a, b in plan["idle"])
    assert 0.5 * stop < idle and idle == pytest.approx(stop - sum(b - a for a, b in busy))
    assert tdc.ref_rise(5) - tdc.SOURCE_EDGE / 2 in plan["corners"]


def test_a_paced_run_without_its_log_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    monkeypatch.setattr(tdc.subprocess, "run", lambda *args, **kwargs: Done())
    (tmp_path / "run.sp").write_text("* empty\n")
    with pytest.raises(tdc.SimulationError):
        tdc.run_paced(tmp_path / "run.sp", tmp_path / "run.plan.json")
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-08\nngspice-45 done\n")
    with pytest.raises(tdc.SimulationError):
        tdc.run_paced(tmp_path / "run.sp", tmp_path / "run.plan.json")
