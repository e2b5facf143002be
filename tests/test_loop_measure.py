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


def test_cycle_count_and_error():
    ref = np.arange(11) * 4e-9
    dco = np.arange(160) * 0.25e-9 + 0.1e-9
    counts = lm.cycle_counts(dco, ref)
    assert list(counts) == [16] * 10
    assert lm.count_error(counts, 16) == 0
    assert lm.count_error(counts, 17) == 1
    assert lm.count_error([16, 15, 18], 16) == 2
    assert lm.count_error([18, 15, 16], 16) == 2


def test_cycle_counts_needs_increasing_reference():
    with pytest.raises(lm.MeasureError):
        lm.cycle_counts([1.0], [2.0, 1.0])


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


def modulated_edges(peak, ratio=16, periods=4, f_ref=250e6):
    period = 1 / (ratio * f_ref)
    index = np.arange(ratio * periods + 1)
    ideal = index * period
    return ideal + peak * np.sin(2 * np.pi * f_ref * ideal)


def test_spur_known_modulation():
    # 3 ps peak at 250 MHz on a 4 GHz clock: beta = 2 pi 3/250, sideband beta/2
    spur = lm.spur_dbc(modulated_edges(3e-12), 250e6, 16)
    assert spur == pytest.approx(20 * np.log10(np.pi * 3 / 250), abs=0.2)
    assert lm.spur_dbc(modulated_edges(1.5e-12), 250e6, 16) == pytest.approx(spur - 6.02, abs=0.2)


def test_spur_ignores_a_constant_period_error():
    edges = modulated_edges(0.0) * 1.01
    assert lm.spur_dbc(edges, 250e6, 16) < -200


def test_spur_needs_whole_periods():
    with pytest.raises(lm.MeasureError):
        lm.spur_dbc(modulated_edges(1e-12)[:-3], 250e6, 16)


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
