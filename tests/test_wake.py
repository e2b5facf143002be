import numpy as np
import pytest

from benches import wake
from benches.common import SimulationError

VDD = 0.7
T_ENABLE = 1e-9


def record(periods, bias_levels, start=1.1e-9, stop=None, step=0.5e-12):
    """A differential ring whose rising crossings follow PERIODS from START, the bias at the level of
    each cycle, and an enable that rises at T_ENABLE."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    stop = edges[-1] + 20e-12 if stop is None else stop
    time = np.arange(0.0, stop, step)
    phase = np.interp(time, edges, np.arange(edges.size))
    after = time > edges[-1]
    phase[after] = edges.size - 1 + (time[after] - edges[-1]) / periods[-1]
    difference = np.where(time < start, -0.01, 0.3 * np.sin(2 * np.pi * phase))
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(bias_levels) - 1)
    bias = np.where(time < start, VDD, np.asarray(bias_levels)[index])
    enable = np.clip((time - T_ENABLE) / 20e-12 + 0.5, 0.0, 1.0) * VDD
    return time, difference, bias, enable, edges


def settling(slow_cycles, bias_cycles, total=30, final=250e-12, level=0.25):
    periods = np.full(total, final)
    periods[:slow_cycles] = 1.2 * final
    levels = np.full(total, level)
    levels[:bias_cycles] = 1.5 * level
    return periods, levels


def test_wake_known_answer_set_by_the_period():
    periods, levels = settling(slow_cycles=8, bias_cycles=3)
    time, difference, bias, enable, edges = record(periods, levels)
    result = wake.wake_time(time, difference, bias, enable, VDD)
    assert result["wake_s"] == pytest.approx(edges[8] - T_ENABLE, abs=1e-12)
    assert result["final_hz"] == pytest.approx(4e9, rel=1e-4)
    assert result["final_bias_v"] == pytest.approx(0.25, rel=1e-3)


def test_wake_known_answer_set_by_the_bias():
    periods, levels = settling(slow_cycles=3, bias_cycles=8)
    time, difference, bias, enable, edges = record(periods, levels)
    assert wake.wake_time(time, difference, bias, enable, VDD)["wake_s"] == pytest.approx(edges[8] - T_ENABLE,
                                                                                          abs=1e-12)


def test_wake_takes_the_later_of_period_and_bias_in_either_order():
    for slow, biased in ((4, 11), (11, 4)):
        periods, levels = settling(slow_cycles=slow, bias_cycles=biased)
        time, difference, bias, enable, edges = record(periods, levels)
        result = wake.wake_time(time, difference, bias, enable, VDD)
        assert result["wake_s"] == pytest.approx(edges[11] - T_ENABLE, abs=1e-12)
        assert result["steady_cycles"] == 19


def test_wake_tolerances_separate_small_and_large_errors():
    periods = np.full(30, 250e-12)
    periods[:6] *= 1.004
    periods[6:9] *= 1.007
    time, difference, bias, enable, edges = record(periods, np.full(30, 0.25))
    assert wake.wake_time(time, difference, bias, enable, VDD)["wake_s"] == pytest.approx(edges[9] - T_ENABLE,
                                                                                          abs=1e-12)
    levels = np.full(30, 0.25)
    levels[:5] = 0.2485
    levels[5:7] = 0.2530
    time, difference, bias, enable, edges = record(np.full(30, 250e-12), levels)
    assert wake.wake_time(time, difference, bias, enable, VDD)["wake_s"] == pytest.approx(edges[7] - T_ENABLE,
                                                                                          abs=1e-12)


def test_a_ring_that_never_settles_raises():
    periods = 250e-12 * (1 + 0.004 * np.arange(30))
    time, difference, bias, enable, _ = record(periods, np.full(30, 0.25))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, bias, enable, VDD)
    ringing = 250e-12 * (1 + 0.01 * np.sin(np.arange(30) * 2 * np.pi / 7))
    time, difference, bias, enable, _ = record(ringing, np.full(30, 0.25))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, bias, enable, VDD)


def test_a_ring_that_does_not_start_raises():
    time, difference, bias, enable, _ = record(np.full(30, 250e-12), np.full(30, 0.25))
    assert wake.wake_time(time, difference, bias, enable, VDD)["wake_s"] == pytest.approx(0.1e-9, abs=1e-12)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, np.full_like(time, -0.01), bias, enable, VDD)
    stopped = np.where(time > 6e-9, -0.01, difference)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, stopped, bias, enable, VDD)


def test_an_enable_that_does_not_rise_once_raises():
    time, difference, bias, enable, _ = record(*settling(4, 4))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, bias, np.zeros_like(time), VDD)
    twice = enable.copy()
    twice[(time > 1.02e-9) & (time < 1.05e-9)] = 0.0
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, bias, twice, VDD)


def test_garbled_waveforms_raise():
    time, difference, bias, enable, _ = record(*settling(4, 4))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference[:-1], bias, enable, VDD)
    broken = bias.copy()
    broken[100] = np.nan
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, broken, enable, VDD)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time[::-1], difference, bias, enable, VDD)


def test_a_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        wake.read_wake(tmp_path, VDD)
    (tmp_path / wake.WAKE_DATA).write_text("0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(SimulationError):
        wake.read_wake(tmp_path, VDD)
    (tmp_path / wake.WAKE_DATA).write_text("0 0.1 0.2 x 0.3 0.4\n")
    with pytest.raises((SimulationError, ValueError)):
        wake.read_wake(tmp_path, VDD)


def test_the_wake_deck_gets_its_parameters():
    body = wake.wake_body(11, 256)
    assert ".param band=11 fine=256" in body
    assert "t_enable=6e-09" in body and "stop=1e-08" in body
    assert " uic" in body and str(wake.WAKE_DECK) in body
    with pytest.raises(ValueError):
        wake.wake_body(32, 0)
    with pytest.raises(ValueError):
        wake.wake_body(0, 512)
