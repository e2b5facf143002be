import io
import itertools
from pathlib import Path

import numpy as np
import pytest

from benches import loop, tdc_decode
from benches.common import SimulationError, corner_named
from benches.run import Report

VDD = 0.7
TARGET = 24 / 1024 * loop.T_REF


def square(time, rises, width):
    """A rail-to-rail wave, high for WIDTH after each of RISES, with 10 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / 10e-12 + 0.5, 0, 1)
        down = np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def run_columns(slow, div_edges, arm_at, release_at, fine=300):
    time = np.arange(0, slow[-1] + loop.T_REF, 1e-12)
    columns = {
        "refb": square(time, slow, loop.T_REF / 2),
        "div": square(time, div_edges, 1e-9),
        "tdc_en": VDD * (time > arm_at),
        "div_run": VDD * (time > release_at),
    }
    segments, binary = divmod(fine, 32)
    for i in range(1, 16):
        columns[f"t{i}"] = np.full_like(time, VDD if i <= segments else 0.0)
    for i in range(5):
        columns[f"b{i}"] = np.full_like(time, VDD if binary >> i & 1 else 0.0)
    return time, columns


def test_schedule_releases_after_the_bias_wait():
    fast, slow = loop.ref_schedule(3)
    assert fast.size == loop.FAST_EDGES
    assert np.allclose(np.diff(fast), loop.FAST_PERIOD)
    assert slow[0] >= fast[loop.ENABLE_EDGE] + loop.BIAS_WAIT
    assert slow[0] == pytest.approx(fast[-1] + loop.FAST_PERIOD)
    assert np.allclose(np.diff(slow), loop.T_REF)


def test_schedule_applies_shifts_edge_by_edge():
    _, slow = loop.ref_schedule(3, [0.0, 100e-12, 40e-12])
    assert np.diff(slow) * 1e12 == pytest.approx([4100, 3940])
    with pytest.raises(ValueError):
        loop.ref_schedule(3, [0.0, -2.5e-9, 0.0])


def test_ref_source_has_both_edges_of_every_cycle():
    fast, slow = loop.ref_schedule(2)
    text = loop.ref_source(fast, slow)
    assert text.startswith("vrefsrc refsrc vss pwl(")
    assert text.count("{vdd}") == 2 * (fast.size + slow.size)
    times = [float(line.split()[1]) for line in text.splitlines()[1:-1]]
    assert times == sorted(times)


def test_alignment_skips_the_release_edge():
    _, slow = loop.ref_schedule(3)
    # the release edge 450 ps in, then the first window's edge 500 ps after REF
    time, columns = run_columns(slow, [slow[0] + 450e-12, slow[1] + 500e-12], slow[0] + 2e-9, slow[0] + 40e-12)
    shift = loop.alignment_shift(time, columns, VDD, slow, TARGET)
    assert shift == pytest.approx(500e-12 - TARGET, abs=1e-12)


def test_alignment_sign_follows_an_early_div():
    _, slow = loop.ref_schedule(3)
    time, columns = run_columns(slow, [slow[1] + 20e-12], slow[0] + 2e-9, slow[0] + 40e-12)
    assert loop.alignment_shift(time, columns, VDD, slow, TARGET) == pytest.approx(20e-12 - TARGET, abs=1e-12)


def test_alignment_without_a_window_edge_fails():
    _, slow = loop.ref_schedule(3)
    time, columns = run_columns(slow, [slow[0] + 450e-12], slow[0] + 2e-9, slow[0] + 40e-12)
    with pytest.raises(SimulationError):
        loop.alignment_shift(time, columns, VDD, slow, TARGET)


def test_phase_record_starts_at_the_first_acting_reading():
    _, slow = loop.ref_schedule(6)
    late = [150e-12, 120e-12, 90e-12, 60e-12, 30e-12]
    div = [slow[0] + 300e-12] + [slow[k + 1] + TARGET + error for k, error in enumerate(late)]
    time, columns = run_columns(slow, div, slow[0] + 2e-9, slow[0] + 40e-12, fine=300)
    record = loop.phase_record(time, columns, VDD, TARGET, 1.0, 2.0)
    # the baseline window (150 ps) is not acted on
    assert record["phase_error_s"] * 1e12 == pytest.approx([120, 90, 60, 30], abs=0.5)
    assert list(record["fine"]) == [300] * (record["fine"].size)
    assert record["fine"].size == 3


def test_phase_record_without_arming_fails():
    _, slow = loop.ref_schedule(4)
    time, columns = run_columns(slow, [slow[1] + TARGET, slow[2] + TARGET], 1.0, slow[0] + 40e-12)
    with pytest.raises(SimulationError):
        loop.phase_record(time, columns, VDD, TARGET, 0, 0)


def test_release_must_follow_the_first_slow_edge():
    _, slow = loop.ref_schedule(3)
    time, columns = run_columns(slow, [slow[1] + TARGET], slow[0] + 2e-9, slow[0] + 40e-12)
    assert loop.check_release(time, columns, VDD, slow) == pytest.approx(slow[0] + 40e-12, abs=2e-12)
    time, columns = run_columns(slow, [slow[1] + TARGET], slow[0] + 2e-9, slow[1] + 40e-12)
    with pytest.raises(SimulationError):
        loop.check_release(time, columns, VDD, slow)


def test_report_keeps_every_value_of_a_name_in_order():
    report = Report()
    report.add("model_bandwidth_mhz", 15.1, "model")
    report.add("model_bandwidth_mhz", 10.4, "model")
    report.add("lock_error_ps", 3.0, "settling run")
    stream = io.StringIO()
    report.print(stream)
    lines = stream.getvalue().splitlines()
    assert lines[:3] == ["model_bandwidth_mhz = 15.1", "model_bandwidth_mhz = 10.4", "lock_error_ps = 3"]
    assert "  lock_error_ps: settling run" in lines


def test_fine_for_moves_along_the_band():
    row = [3.6e9, 4.0e9, 4.36e9]
    # a ring 1.4 % fast near FINE 200 must come down about 56 MHz at about 1.45 MHz an LSB
    code = loop.fine_for(row, 200, 4.056e9, 4.0e9)
    assert 155 <= code <= 165
    assert loop.fine_for(row, 200, 3.95e9, 4.0e9) > 200
    with pytest.raises(SimulationError):
        loop.fine_for(row, 500, 3.5e9, 4.0e9)
    with pytest.raises(SimulationError):
        loop.fine_for([4.4e9, 4.0e9, 3.6e9], 200, 3.9e9, 4.0e9)


def test_ring_frequencies_gated_and_running():
    # 4.1 GHz until PH_EN rises at 5 ns, then 4 GHz
    time = np.arange(0, 10e-9, 1e-12)
    edges = np.concatenate([np.arange(0.1e-9, 5e-9, 1 / 4.1e9), np.arange(5.2e-9, 10e-9, 250e-12)])
    ph_en = np.where(time > 5e-9, VDD, 0.0)
    columns = {"divclk": square(time, edges, 100e-12), "ph_en": ph_en, "div_run": VDD * (time > 1e-9)}
    columns.update({port: np.zeros_like(time) for port in loop.CODE_PORTS})
    # a ring still slow from the supply's ramp before the release is left out
    ramped = np.concatenate([np.arange(0.1e-9, 1e-9, 1 / 2e9), np.arange(1.1e-9, 5e-9, 1 / 4.1e9),
                             np.arange(5.2e-9, 10e-9, 250e-12)])
    slow_start = {**columns, "divclk": square(time, ramped, 100e-12)}
    assert loop.ring_frequencies(time, slow_start, VDD)[0] == pytest.approx(4.1e9, rel=1e-3)
    gated, running = loop.ring_frequencies(time, columns, VDD)
    assert gated == pytest.approx(4.1e9, rel=1e-3)
    assert running == pytest.approx(4e9, rel=1e-3)
    # the logic moves FINE at 8 ns and the ring to 3.9 GHz, which the figure leaves out
    late = np.concatenate([np.arange(0.1e-9, 5e-9, 1 / 4.1e9), np.arange(5.2e-9, 8e-9, 250e-12),
                           np.arange(8.1e-9, 10e-9, 1 / 3.9e9)])
    moved = {**columns, "divclk": square(time, late, 100e-12), "b0": VDD * (time > 8e-9)}
    assert loop.ring_frequencies(time, moved, VDD)[1] == pytest.approx(4e9, rel=1e-3)
    with pytest.raises(SimulationError, match="ph_en"):
        loop.ring_frequencies(time, {**columns, "ph_en": np.zeros_like(time)}, VDD)
    with pytest.raises(SimulationError):
        loop.ring_frequencies(time, {**columns, "divclk": np.zeros_like(time)}, VDD)


def test_band_for_target_interpolates_in_log_frequency():
    from benches.run import band_for_target

    probe = [{"band": band, "freq_hz": 6e9 * 0.96 ** band} for band in (0, 4, 8, 12)]
    # 6 GHz times 0.96^10 is 3.99 GHz
    assert band_for_target(probe, 4.0e9) == 10
    assert band_for_target(list(reversed(probe)), 4.0e9) == 10
    assert band_for_target(probe, 9e9) == 0
    with pytest.raises(SimulationError):
        band_for_target([{"band": 0, "freq_hz": 4e9}, {"band": 4, "freq_hz": 5e9}], 4.5e9)


def test_alignment_takes_the_buffered_ref_edge():
    # the reference path delays REF by 60 ps, and DIV comes 500 ps after the buffered edge
    _, slow = loop.ref_schedule(3)
    time, columns = run_columns(slow + 60e-12, [slow[0] + 450e-12, slow[1] + 560e-12], slow[0] + 2e-9,
                                slow[0] + 40e-12)
    assert loop.alignment_shift(time, columns, VDD, slow, TARGET) == pytest.approx(500e-12 - TARGET, abs=1e-12)


def test_unloaded_advance():
    # a cycle at 4.06 GHz before a loaded 4 GHz gains 4 ns (1 - 4 / 4.06), about 59 ps
    assert loop.unloaded_advance(4.06e9, 4e9) * 1e12 == pytest.approx(59.1, abs=1.0)
    assert loop.unloaded_advance(3.94e9, 4e9) < 0
    with pytest.raises(SimulationError):
        loop.unloaded_advance(0.0, 4e9)


def tdc_columns(time, positions_at, vdd=VDD):
    """TDC state and count columns that read POSITIONS_AT[(start, stop)] = position in each span."""
    columns = {port: np.zeros_like(time) for port in loop.TDC_PORTS}
    for (begin, stop), position in positions_at.items():
        mask = (time >= begin) & (time < stop)
        for port, bit in zip(loop.TDC_PORTS, position_bits(position)):
            columns[port][mask] = vdd * bit
    return columns


def position_bits(position):
    """State and count bits that decode to POSITION, found by search."""
    for state in itertools.product((0, 1), repeat=tdc_decode.STAGES):
        for count in range(2 ** tdc_decode.COUNTER_BITS):
            bits = [count >> i & 1 for i in range(tdc_decode.COUNTER_BITS)]
            try:
                if tdc_decode.position(list(state), bits) == position:
                    return list(state) + bits
            except tdc_decode.DecodeError:
                continue
    raise AssertionError(f"no state decodes to {position}")


def start_columns(reset_read=0):
    """A start as the logic makes it: TDC_RESET pulsed on fast edges, the PFD armed after it, the
    gated ring read on the falling REF edge before the first window."""
    fast, slow = loop.ref_schedule(3)
    time = np.arange(0, slow[-1] + loop.T_REF, 1e-12)
    refb = square(time, list(fast), loop.FAST_PERIOD / 2) + square(time, list(slow), loop.T_REF / 2)
    columns = {
        "refb": np.minimum(refb, VDD),
        "tdc_reset": VDD * ((time > fast[5]) & (time < fast[7])),
        "tdc_en": VDD * (time > slow[0] + loop.T_REF / 2 + 40e-12),
        "div": square(time, [slow[0] + 300e-12, slow[1] + 80e-12, slow[2] + 80e-12], 1e-9),
    }
    begin = fast[7] + 10e-12
    columns.update(tdc_columns(time, {(0.0, begin): 300, (begin, slow[1] + 50e-12): reset_read,
                                      (slow[1] + 50e-12, time[-1] + 1): 20}))
    return time, columns, slow


def test_tdc_start_reads_the_reset_state():
    time, columns, slow = start_columns()
    assert loop.check_tdc_start(time, columns, VDD) == pytest.approx(slow[1], abs=20e-12)


def test_tdc_start_from_another_state_fails():
    time, columns, _ = start_columns(reset_read=37)
    with pytest.raises(SimulationError, match="position 37"):
        loop.check_tdc_start(time, columns, VDD)


def test_tdc_start_without_a_reset_fails():
    time, columns, _ = start_columns()
    with pytest.raises(SimulationError):
        loop.check_tdc_start(time, {**columns, "tdc_reset": np.zeros_like(time)}, VDD)


def test_tdc_start_armed_after_the_first_window_fails():
    time, columns, slow = start_columns()
    with pytest.raises(SimulationError):
        loop.check_tdc_start(time, {**columns, "tdc_en": VDD * (time > slow[1] + 200e-12)}, VDD)


def test_package_ramp_is_one_resonance_period():
    assert loop.package_ramp(1.0) == pytest.approx(2 * np.pi * np.sqrt(1e-9 * 100e-12), rel=1e-9)
    assert loop.package_ramp(1.21) == pytest.approx(1.1 * loop.package_ramp(1.0), rel=1e-9)


def test_cycles_columns_must_all_be_there(tmp_path):
    time = np.arange(5) * 1e-12
    rows = np.column_stack([time] + [np.full(5, 0.1)] * len(loop.CYCLES_PROBES))
    path = tmp_path / "cycles.dat"
    header = "time " + " ".join(loop.CYCLES_PROBES)
    np.savetxt(path, rows, header=header, comments="")
    got, columns = loop.read_columns(path, loop.CYCLES_PROBES)
    assert set(columns) == set(loop.CYCLES_PROBES)
    np.savetxt(path, rows[:, :-1], header=header, comments="")
    with pytest.raises(Exception):
        loop.read_columns(path, loop.CYCLES_PROBES)
    path.write_text(header + "\n0 0.1 garbled\n")
    with pytest.raises(Exception):
        loop.read_columns(path, loop.CYCLES_PROBES)
    with pytest.raises(Exception):
        loop.read_columns(tmp_path / "absent.dat", loop.CYCLES_PROBES)


@pytest.mark.parametrize("bench", ["blocks", "loop"])
def test_garbled_worker_count_stops_before_any_folder(bench, tmp_path, monkeypatch, capsys):
    from benches import run

    folder = tmp_path / "run"
    monkeypatch.setenv("ISHLOCK_WORKERS", "two")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert run.main([bench]) == 2
    assert "ISHLOCK_WORKERS" in capsys.readouterr().err
    assert not folder.exists()


def stalling_ladder(monkeypatch, stalls, message="doAnalyses: TRAN:  Timestep too small; time = 3.78e-09"):
    """cycles_run and settle_run with ngspice replaced: steps in STALLS stop with MESSAGE."""
    tried = []

    def run_timed(deck):
        step = float(deck.read_text())
        tried.append(step)
        if step in stalls:
            raise loop.SimulationError(message)
        return 1.0, 2.0

    def write_run(folder, name, title, corner, template, params, *rest):
        deck = Path(folder) / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(repr(params["tmax"]))
        return deck

    monkeypatch.setattr(loop, "run_timed", run_timed)
    monkeypatch.setattr(loop, "write_run", write_run)
    monkeypatch.setattr(loop, "read_columns", lambda path, names: (np.zeros(2), {}))
    monkeypatch.setattr(loop, "check_release", lambda *args: 0.0)
    return tried


def test_stalled_run_goes_down_the_ladder_and_never_back_up(monkeypatch, tmp_path):
    start = loop.LoopStart(band=11, fine=271, ratio=16, n_ref=528, t_target_s=30e-12)
    tried = stalling_ladder(monkeypatch, {5e-12, 3e-12})
    *_, settings = loop.cycles_run(tmp_path / "a", "align", corner_named("ff_cold"), start, 5, None, [])
    assert tried == [5e-12, 3e-12, 2.5e-12]
    assert settings == (2.5e-12, "")
    tried.clear()
    *_, settings = loop.cycles_run(tmp_path / "b", "cycles", corner_named("ff_cold"), start, 5, None, [],
                                   (3e-12, ""))
    assert tried == [3e-12, 2.5e-12]
    tried.clear()
    with pytest.raises(loop.SimulationError, match="too small"):
        stalling_ladder(monkeypatch, {step for step, _ in loop.CYCLES_SETTINGS})
        loop.cycles_run(tmp_path / "c", "cycles", corner_named("ff_cold"), start, 5, None, [])


def stalling_settle(monkeypatch, stalls, message="doAnalyses: TRAN:  Timestep too small; time = 3.2e-08"):
    tried = stalling_ladder(monkeypatch, stalls, message)
    monkeypatch.setattr(loop, "phase_record", lambda *args: {"cpu_seconds": args[-1]})
    monkeypatch.setattr(loop, "tdc_windows", lambda *args: {})
    return tried


def settle(tmp_path):
    start = loop.LoopStart(band=21, fine=272, ratio=16, n_ref=528, t_target_s=93.75e-12)
    return loop.settle_run(tmp_path, corner_named("ff_cold"), start, [3.6e9, 4.0e9, 4.3e9], 200e-12, 4, [])


def test_stalled_settling_run_is_run_again_at_5_ps(monkeypatch, tmp_path):
    tried = stalling_settle(monkeypatch, {10e-12})
    assert settle(tmp_path)["cpu_seconds"] == 2.0
    assert tried == [10e-12, 5e-12]


def test_settling_run_stalled_at_every_step_fails(monkeypatch, tmp_path):
    stalling_settle(monkeypatch, {10e-12, 5e-12})
    with pytest.raises(SimulationError, match="too small"):
        settle(tmp_path)


def test_settling_run_failed_otherwise_is_not_run_again(monkeypatch, tmp_path):
    tried = stalling_settle(monkeypatch, {10e-12}, "ngspice exited 1 on settle.sp")
    with pytest.raises(SimulationError, match="exited"):
        settle(tmp_path)
    assert tried == [10e-12]
