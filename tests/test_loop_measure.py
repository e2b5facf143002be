import numpy as np
import pytest

from benches import loop_measure as lm
from benches import loop_measure as measure


def square(time, period, delay=0.0, vdd=0.7):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10e-9, 100001)
    wave = square(time, 2e-9, delay=0.5e-9)
    rising = lm.crossings(time, wave, 0.35, rising=True)
    falling = lm.crossings(time, wave, 0.35, rising=False)
    assert rising[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert falling[0] == pytest.approx(1.5e-9, abs=1e-13)
    assert np.allclose(np.diff(rising), 2e-9, atol=1e-13)


def test_crossings_interpolates_a_ramp():
    time = np.array([0.0, 1e-12, 2e-12])
    voltage = np.array([0.0, 0.2, 0.6])
    assert lm.crossings(time, voltage, 0.35)[0] == pytest.approx(1.375e-12)


def test_crossings_rejects_garbage():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1], [0, np.nan], 0.35)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1], 0.35)
    with pytest.raises(lm.MeasureError):
        lm.crossings([], [], 0.35)


def test_phase_errors_sign_and_target():
    ref = np.arange(10) * 4e-9
    late = ref[1:] + 130e-12
    early = ref[1:] + 30e-12
    assert np.allclose(lm.phase_errors(ref, late, 94e-12), 36e-12)
    assert np.allclose(lm.phase_errors(ref, early, 94e-12), -64e-12)


def test_phase_errors_without_reference_edge_fails():
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([0.0, 4e-9], [10.2e-9], 0.0)


def test_lock_error_uses_last_cycles():
    errors = np.concatenate([np.full(20, 200e-12), np.full(16, -5e-12)])
    assert lm.lock_error(errors) == pytest.approx(5e-12)
    with pytest.raises(lm.MeasureError):
        lm.lock_error(np.zeros(8))


def dco_train(ref, counts, offset=0.1e-9):
    """DCO edges with COUNTS[k] even cycles in reference period k, starting OFFSET after REF_0."""
    edges = [ref[0] - 0.25e-9 + offset]
    for start, stop, count in zip(ref[:-1], ref[1:], counts):
        edges += list(start + offset + (stop - start) * np.arange(count) / count)
    edges.append(ref[-1] + offset)
    return np.array(edges[1:] if edges[1] <= edges[0] else edges)


def test_cycle_counts_of_a_locked_train():
    ref = np.arange(11) * 4e-9
    cycles = lm.cycle_counts(dco_train(ref, [16] * 10), ref)
    assert cycles == pytest.approx(np.full(10, 16.0), abs=1e-6)
    assert lm.count_error(cycles, 16) == 0


def test_count_error_of_a_train_at_n_plus_one():
    # the bench's call: DCO edges against the buffered REF edges, N + 1 cycles in every period
    ref = np.arange(11) * 4e-9
    cycles = lm.cycle_counts(dco_train(ref, [17] * 10), ref)
    assert lm.count_error(cycles, 16, ref[1] - ref[0], 0.0, 0.25e-9) == 1
    assert lm.count_error(cycles, 17) == 0


def test_count_error_of_one_period_off_either_way():
    ref = np.arange(9) * 4e-9
    for counts in ([16, 16, 17, 16, 16, 16, 16, 16], [16, 16, 16, 16, 15, 16, 16, 16]):
        assert lm.count_error(lm.cycle_counts(dco_train(ref, counts), ref), 16) == 1
    assert lm.count_error(lm.cycle_counts(dco_train(ref, [16, 18] + [16] * 6), ref), 16) == 2


def test_an_edge_on_a_ref_edge_moves_a_fraction():
    # DCO edges 1 ps either side of the REF edges count 15 and 17 by whole edges, 16 by phase
    ref = np.arange(5) * 4e-9
    edges = np.arange(-2, 70) * 0.25e-9 + np.where(np.arange(72) % 32 < 16, 1e-12, -1e-12)
    cycles = lm.cycle_counts(edges, ref)
    assert lm.count_error(cycles, 16) == 0


def test_count_error_cumulative_and_end_skew():
    # every period 16.1 cycles reads 16, but the sum strays by more than a cycle
    ref = np.arange(21) * 4e-9
    edges = np.arange(-4, 340) * (4e-9 / 16.1)
    cycles = lm.cycle_counts(edges, ref)
    assert np.all(np.round(cycles) == 16)
    assert lm.count_error(cycles, 16) == 1
    # an end skew beyond half a DCO period from the held skew is a departure of a cycle
    locked = np.full(5, 16.0)
    assert lm.count_error(locked, 16, 100e-12, 60e-12, 250e-12) == 0
    assert lm.count_error(locked, 16, 200e-12, 60e-12, 250e-12) == 1
    assert lm.count_error(locked, 16, -80e-12, 60e-12, 250e-12) == 1
    with pytest.raises(lm.MeasureError):
        lm.count_error(locked, 16, 100e-12)


def test_cycle_counts_bad_inputs():
    with pytest.raises(lm.MeasureError):
        lm.cycle_counts([1.0, 2.0], [2.0, 1.0])
    with pytest.raises(lm.MeasureError):
        lm.cycle_counts(np.arange(10.0), [-1.0, 5.0])
    with pytest.raises(lm.MeasureError):
        lm.cycle_counts([0.0, np.nan, 2.0], [0.5, 1.5])


def test_sign_errors_both_directions():
    # running correction 0, 5, 14, 25, 24
    fine = [300, 305, 309, 311, 299]
    assert lm.sign_errors(fine, 300, +1) == 1
    assert lm.sign_errors(fine, 300, -1) == 5
    with pytest.raises(lm.MeasureError):
        lm.sign_errors(fine, 300, 0)


def test_sign_errors_of_a_worked_off_step():
    # the step of the tt transistor run: FINE rises, returns and undershoots its locked code
    # (279.3), while the phase gained stays positive
    fine = [287, 287, 285, 283, 280, 278, 278]
    assert lm.sign_errors(fine, 279.33, +1) == 0
    # the same departures with the wrong sign are wrong in every cycle
    mirrored = [2 * 279.33 - value for value in fine]
    assert lm.sign_errors(mirrored, 279.33, +1) == 7
    # a loop that does not move shows no correction
    assert lm.sign_errors([279, 279, 279], 279, +1) == 3


def modulated_edges(peak, ratio=16, periods=8, f_ref=250e6, trend=0.0, phase=0.0):
    """Edges of a 4 GHz clock with a PEAK timing modulation at f_ref and a quadratic TREND (s at the end)."""
    period = 1 / (ratio * f_ref)
    index = np.arange(ratio * periods + 1)
    ideal = index * period
    return ideal + peak * np.sin(2 * np.pi * f_ref * ideal + phase) + trend * (index / index[-1]) ** 2


def test_spur_known_tone():
    # 3 ps peak at 250 MHz on a 4 GHz clock: beta = 2 pi 3/250, sideband beta/2
    expected = 20 * np.log10(np.pi * 3 / 250)
    spur, resolution = lm.spur_dbc(modulated_edges(3e-12), 250e6, 16)
    assert spur == pytest.approx(expected, abs=1.0)
    assert resolution < expected - 40
    assert lm.spur_dbc(modulated_edges(1.5e-12, phase=1.0), 250e6, 16)[0] == pytest.approx(expected - 6.02, abs=1.0)


def test_spur_removes_a_phase_trend():
    # a phase still recovering by 30 ps over the window would read about -34 dBc as a tone
    expected = 20 * np.log10(np.pi * 0.3 / 250)
    assert lm.spur_dbc(modulated_edges(0.3e-12, trend=30e-12), 250e6, 16)[0] == pytest.approx(expected, abs=1.0)
    assert lm.spur_dbc(modulated_edges(0.0, trend=30e-12), 250e6, 16)[0] < -100


def test_spur_resolution_from_scatter():
    rng = np.random.default_rng(5)
    noisy = modulated_edges(0.0) + rng.normal(0, 0.2e-12, 16 * 8 + 1)
    spur, resolution = lm.spur_dbc(noisy, 250e6, 16)
    # 0.2 ps rms over 8 periods of 16 edges: the component's standard error is near 0.025 ps
    assert resolution == pytest.approx(20 * np.log10(np.pi * 0.025 / 250), abs=4.0)
    assert spur < resolution + 10


def test_spur_ignores_a_constant_period_error():
    edges = modulated_edges(0.0) * 1.01
    assert lm.spur_dbc(edges, 250e6, 16)[0] < -200


def test_spur_needs_eight_whole_periods():
    with pytest.raises(lm.MeasureError):
        lm.spur_dbc(modulated_edges(1e-12)[:-3], 250e6, 16)
    with pytest.raises(lm.MeasureError):
        lm.spur_dbc(modulated_edges(1e-12, periods=7), 250e6, 16)
    with pytest.raises(lm.MeasureError):
        lm.spur_dbc(np.full(16 * 8 + 1, np.nan), 250e6, 16)


def test_skew_offsets():
    ref = np.arange(5) * 4e-9
    div = ref[1:] + np.array([60e-12, 70e-12, 50e-12, 60e-12])
    assert lm.skew_offsets(ref[1:], div, 60e-12) * 1e12 == pytest.approx([0, 10, -10, 0], abs=1e-6)
    # a DIV edge 20 ps before its REF edge is 80 ps early against a 60 ps held skew, not 3.9 ns late
    early = div.copy()
    early[2] = ref[3] - 20e-12
    assert lm.skew_offsets(ref[1:], early, 60e-12)[2] * 1e12 == pytest.approx(-80, abs=1e-6)
    with pytest.raises(lm.MeasureError):
        lm.skew_offsets(ref[1:] + 2e-9, div, 60e-12)


def test_average_power():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert lm.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    with pytest.raises(lm.MeasureError):
        lm.average_power(time, current, 0.7, 5e-9, 20e-9)


def test_window_offset_known_answer():
    # windows of 61 to 131 ps read by a TDC of 10 ps stages that runs 30 ps past each window
    windows = np.arange(61e-12, 140e-12, 10e-12)
    stages = np.floor((windows + 30e-12) / 10e-12 + 0.5)
    assert measure.window_offset(windows, stages, 10e-12) == pytest.approx(30e-12, abs=1.5e-12)
    # a LSB off by two is no small error
    assert measure.window_offset(windows, stages, 20e-12) == pytest.approx(154e-12, abs=2e-12)


def test_window_offset_sign():
    windows = np.full(8, 100e-12)
    assert measure.window_offset(windows, np.full(8, 8.0), 10e-12) == pytest.approx(-20e-12)


def test_window_offset_bad_inputs():
    with pytest.raises(measure.MeasureError):
        measure.window_offset(np.full(3, 1e-10), np.full(3, 10.0), 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.window_offset(np.full(8, 1e-10), np.full(9, 10.0), 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.window_offset(np.full(8, np.nan), np.full(8, 10.0), 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.window_offset(np.full(8, 1e-10), np.full(8, 10.0), 0.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_sign_errors_of_either_step_and_its_swap(sign):
    # a DIV-late step raises FINE, an early one lowers it; the other direction is wrong throughout
    locked = 279.33
    departures = np.array([8, 8, 6, 4, 1, -1, -1])
    right = locked + sign * departures
    swapped = locked - sign * departures
    assert lm.sign_errors(right, locked, sign) == 0
    assert lm.sign_errors(swapped, locked, sign) == 7


@pytest.mark.parametrize("offset", [-8e-12, 12e-12])
def test_end_skew_pairs_the_nearest_div_edge_on_either_side(offset):
    div = np.array([42.08e-9, 46.08e-9, 50.0967e-9 + offset, 54.2e-9])
    assert measure.end_skew(div[:3], 50.0967e-9, 5e-12, 4e-9) == pytest.approx(offset, abs=1e-15)
    assert measure.end_skew(div, 50.0967e-9, -5e-12, 4e-9) == pytest.approx(offset, abs=1e-15)


def test_end_skew_without_a_nearby_div_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.end_skew([40e-9, 44e-9], 50e-9, 5e-12, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.end_skew([], 50e-9, 5e-12, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.end_skew([np.nan], 50e-9, 5e-12, 4e-9)
