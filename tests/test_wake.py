import numpy as np
import pytest

from benches import wake
from benches.common import SimulationError

VDD = 0.7
T_ENABLE = 1.5e-9
GATE = 0.25


def record(periods, start=1.6e-9, stop=None, step=0.5e-12, gate=None):
    """A differential ring whose rising crossings follow PERIODS from START, an enable that rises at
    T_ENABLE and the gate line from GATE(time), held at 0.25 V unless given."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    stop = edges[-1] + 20e-12 if stop is None else stop
    time = np.arange(0.0, stop, step)
    phase = np.interp(time, edges, np.arange(edges.size))
    after = time > edges[-1]
    phase[after] = edges.size - 1 + (time[after] - edges[-1]) / periods[-1]
    difference = np.where(time < start, -0.01, 0.3 * np.sin(2 * np.pi * phase))
    line = np.full_like(time, GATE) if gate is None else gate(time)
    enable = np.clip((time - T_ENABLE) / 20e-12 + 0.5, 0.0, 1.0) * VDD
    return time, difference, line, enable, edges


def settling(slow_cycles, error, total=40, final=250e-12):
    periods = np.full(total, final)
    periods[:slow_cycles] = final * (1 + error)
    return periods


def pulse(centre, height, width=30e-12):
    return lambda time: height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def test_wake_known_answer():
    time, difference, gate, enable, edges = record(settling(8, 0.005))
    result = wake.wake_time(time, difference, gate, enable, VDD)
    assert result["wake_s"] == pytest.approx(edges[8] - T_ENABLE, abs=1e-12)
    assert result["enable_s"] == pytest.approx(T_ENABLE, abs=1e-13)
    assert result["final_hz"] == pytest.approx(4e9, rel=1e-4)
    assert result["gate_v"] == pytest.approx(GATE, abs=1e-9)
    assert result["gate_kick_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["steady_cycles"] == 32


def test_wake_tolerance_is_a_tenth_of_a_percent_either_way():
    for error in (0.0008, -0.0008):
        time, difference, gate, enable, edges = record(settling(8, error))
        assert wake.wake_time(time, difference, gate, enable, VDD)["wake_s"] == pytest.approx(
            edges[0] - T_ENABLE, abs=1e-12)
    for error in (0.0013, -0.0013):
        time, difference, gate, enable, edges = record(settling(8, error))
        assert wake.wake_time(time, difference, gate, enable, VDD)["wake_s"] == pytest.approx(
            edges[8] - T_ENABLE, abs=1e-12)


def test_wake_takes_the_last_cycle_out_of_tolerance_in_either_order():
    for early, late in ((0.02, 0.002), (0.002, 0.02)):
        periods = np.full(40, 250e-12)
        periods[3] *= 1 + early
        periods[9] *= 1 - late
        time, difference, gate, enable, edges = record(periods)
        result = wake.wake_time(time, difference, gate, enable, VDD)
        assert result["wake_s"] == pytest.approx(edges[10] - T_ENABLE, abs=1e-12)
        assert result["steady_cycles"] == 30


def test_gate_kick_known_answer_and_sign():
    kicked = lambda time: GATE + pulse(2.0e-9, 0.12)(time)
    time, difference, gate, enable, _ = record(settling(4, 0.01), gate=kicked)
    assert wake.wake_time(time, difference, gate, enable, VDD)["gate_kick_v"] == pytest.approx(0.12, rel=1e-3)
    dipped = lambda time: GATE - pulse(2.0e-9, 0.05)(time)
    time, difference, gate, enable, _ = record(settling(4, 0.01), gate=dipped)
    assert wake.wake_time(time, difference, gate, enable, VDD)["gate_kick_v"] == pytest.approx(0.05, rel=1e-3)


def test_gate_kick_takes_the_larger_excursion_in_either_order():
    for first, second in ((0.08, -0.03), (-0.03, 0.08), (-0.08, 0.03), (0.03, -0.08)):
        line = lambda time: GATE + pulse(1.8e-9, first)(time) + pulse(3.0e-9, second)(time)
        time, difference, gate, enable, _ = record(settling(4, 0.01), gate=line)
        assert wake.wake_time(time, difference, gate, enable, VDD)["gate_kick_v"] == pytest.approx(0.08, rel=1e-3)


def test_gate_kick_ignores_the_start_of_standby():
    # the gate line comes down from the supply after power-up and is still long before the enable
    line = lambda time: GATE + (VDD - GATE) * np.exp(-time / 50e-12) + pulse(2.2e-9, 0.02)(time)
    time, difference, gate, enable, _ = record(settling(4, 0.01), gate=line)
    assert wake.wake_time(time, difference, gate, enable, VDD)["gate_kick_v"] == pytest.approx(0.02, rel=1e-3)


def test_a_gate_still_moving_before_the_enable_raises():
    line = lambda time: GATE + 0.01 * np.exp(-time / 1e-9)
    time, difference, gate, enable, _ = record(settling(4, 0.01), gate=line)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, enable, VDD)
    time, difference, gate, enable, _ = record(settling(4, 0.01))
    early = np.clip((time - 0.5e-9) / 20e-12 + 0.5, 0.0, 1.0) * VDD
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, early, VDD)


def test_a_ring_that_never_settles_raises():
    periods = 250e-12 * (1 + 0.002 * np.arange(40))
    time, difference, gate, enable, _ = record(periods)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, enable, VDD)
    ringing = 250e-12 * (1 + 0.003 * np.sin(np.arange(40) * 2 * np.pi / 7))
    time, difference, gate, enable, _ = record(ringing)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, enable, VDD)


def test_a_ring_that_does_not_start_or_stops_raises():
    time, difference, gate, enable, _ = record(np.full(40, 250e-12))
    assert wake.wake_time(time, difference, gate, enable, VDD)["wake_s"] == pytest.approx(0.1e-9, abs=1e-12)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, np.full_like(time, -0.01), gate, enable, VDD)
    stopped = np.where(time > 8e-9, -0.01, difference)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, stopped, gate, enable, VDD)


def test_an_enable_that_does_not_rise_once_raises():
    time, difference, gate, enable, _ = record(settling(4, 0.01))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, np.zeros_like(time), VDD)
    twice = enable.copy()
    twice[(time > 1.52e-9) & (time < 1.55e-9)] = 0.0
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, gate, twice, VDD)


def test_garbled_waveforms_raise():
    time, difference, gate, enable, _ = record(settling(4, 0.01))
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference[:-1], gate, enable, VDD)
    broken = gate.copy()
    broken[100] = np.nan
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time, difference, broken, enable, VDD)
    with pytest.raises(wake.MeasureError):
        wake.wake_time(time[::-1], difference, gate, enable, VDD)


def test_standby_power_known_answer():
    time = np.arange(0.0, 3e-9, 1e-12)
    current = np.where(time < 1.8e-9, -400e-6, -150e-6)
    # ngspice gives the supply's current as negative; the stretch is the last ns before the enable
    assert wake.standby_power(time, current, 2.8e-9, VDD) == pytest.approx(105e-6, rel=1e-3)
    assert wake.standby_power(time, -current, 2.8e-9, VDD) == pytest.approx(105e-6, rel=1e-3)
    with pytest.raises(wake.MeasureError):
        wake.standby_power(time, current, 0.5e-9, VDD)
    with pytest.raises(wake.MeasureError):
        wake.standby_power(time, current[:-1], 2.8e-9, VDD)


def write_record(folder, bias_start=0.1e-9, columns=None):
    time, difference, gate, enable, edges = record(settling(8, 0.005))
    bias_en = np.clip((time - bias_start) / 20e-12, 0.0, 1.0) * VDD
    supply = np.full_like(time, -150e-6)
    r0p = 0.35 + difference / 2
    r0n = 0.35 - difference / 2
    data = np.column_stack([time, r0p, r0n, gate, enable, bias_en, supply])
    if columns is not None:
        data = data[:, :columns]
    np.savetxt(folder / wake.WAKE_DATA, data)
    return edges


def test_read_wake_takes_the_bench_columns(tmp_path):
    edges = write_record(tmp_path)
    result = wake.read_wake(tmp_path, VDD)
    assert result["wake_s"] == pytest.approx(edges[8] - T_ENABLE, abs=1e-12)
    assert result["standby_w"] == pytest.approx(105e-6, rel=1e-3)
    assert result["gate_kick_v"] == pytest.approx(0.0, abs=1e-9)


def test_a_bias_that_starts_late_raises(tmp_path):
    write_record(tmp_path, bias_start=1.0e-9)
    with pytest.raises(wake.MeasureError):
        wake.read_wake(tmp_path, VDD)
    write_record(tmp_path, bias_start=10e-9)
    with pytest.raises(wake.MeasureError):
        wake.read_wake(tmp_path, VDD)


def test_a_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        wake.read_wake(tmp_path, VDD)
    write_record(tmp_path, columns=6)
    with pytest.raises(SimulationError):
        wake.read_wake(tmp_path, VDD)
    (tmp_path / wake.WAKE_DATA).write_text("0 0.1 0.2 x 0.3 0.4 0.5\n")
    with pytest.raises((SimulationError, ValueError)):
        wake.read_wake(tmp_path, VDD)


def test_the_wake_deck_gets_its_parameters():
    body = wake.wake_body(11, 256)
    assert ".param band=11 fine=256" in body
    assert "t_bias=1e-10" in body and "t_enable=8e-09" in body and "stop=1.4e-08" in body
    assert " uic" in body and str(wake.WAKE_DECK) in body
    with pytest.raises(ValueError):
        wake.wake_body(32, 0)
    with pytest.raises(ValueError):
        wake.wake_body(0, 512)
