import numpy as np
import pytest

from benches import dco


def square(time, period, delay=0.0, vdd=0.7):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


def table(rows):
    return np.asarray(rows, dtype=float) * 1e9


# edges

def test_rising_edges_known_times():
    time = np.linspace(0, 4e-9, 40001)
    wave = square(time, 250e-12, delay=30e-12)
    edges = dco.rising_edges(time, wave, 0.35)
    assert edges[0] == pytest.approx(30e-12, abs=2e-13)
    assert np.allclose(np.diff(edges), 250e-12, atol=2e-13)


def test_rising_edges_ignore_falling_edges():
    time = np.linspace(0, 1e-9, 1001)
    ramp_down = np.linspace(0.7, 0.0, time.size)
    assert dco.rising_edges(time, ramp_down, 0.35).size == 0
    edges = dco.rising_edges(time, 0.7 - ramp_down, 0.35)
    assert edges == pytest.approx([0.5e-9], abs=1e-15)


def test_rising_edges_reject_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(dco.MeasureError):
        dco.rising_edges(time, np.zeros(10), 0.35)
    with pytest.raises(dco.MeasureError):
        dco.rising_edges(time[::-1], np.zeros(11), 0.35)
    wave = np.zeros(11)
    wave[3] = np.nan
    with pytest.raises(dco.MeasureError):
        dco.rising_edges(time, wave, 0.35)
    with pytest.raises(dco.MeasureError):
        dco.rising_edges([], [], 0.35)


# band overlap

def test_band_overlap_known_answer():
    freq = table([[5.0, 5.4, 5.8], [4.8, 5.2, 5.6], [4.6, 5.0, 5.4]])
    # pair 0/1: (5.6 - 5.0) / 5.6, pair 1/2: (5.4 - 4.8) / 5.4
    expected = 100 * min(0.6 / 5.6, 0.6 / 5.4)
    assert dco.band_overlap_pct(freq) == pytest.approx(expected)


def test_band_overlap_reports_a_gap_as_negative():
    freq = table([[5.0, 5.2, 5.4], [4.0, 4.2, 4.5]])
    assert dco.band_overlap_pct(freq) == pytest.approx(100 * (4.5 - 5.0) / 4.5)


def test_band_overlap_worst_pair_in_either_order():
    narrow = [[5.0, 5.2, 5.4], [4.9, 5.0, 5.05]]
    wide = [[5.0, 5.2, 5.4], [4.7, 5.1, 5.35]]
    first = dco.band_overlap_pct(table(narrow + [[4.4, 4.8, 5.2]]))
    second = dco.band_overlap_pct(table(wide[:1] + [[4.7, 5.1, 5.35], [4.6, 4.65, 4.72]]))
    assert first == pytest.approx(100 * 0.05 / 5.05)
    assert second == pytest.approx(100 * (4.72 - 4.7) / 4.72)
    reversed_order = table([[4.4, 4.8, 5.2], [4.9, 5.0, 5.05], [5.0, 5.2, 5.4]])
    assert dco.band_overlap_pct(reversed_order) == pytest.approx(first)


def test_band_overlap_rejects_a_broken_table():
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, 5.2], [4.8, 5.0]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, 5.2, 5.4]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[np.nan, 5.2, 5.4], [4.8, 5.0, 5.2]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, 5.2, 5.4], [4.8, 5.0, np.nan]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, 0.0, 5.4], [4.8, 5.0, 5.2]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, np.inf, 5.4], [4.8, 5.0, 5.2]]))


def test_band_overlap_needs_only_the_ends():
    full = table([[5.0, 5.4, 5.8], [4.8, 5.2, 5.6], [4.6, 5.0, 5.4]])
    ends = full.copy()
    ends[:, dco.MID_INDEX] = np.nan
    assert dco.band_overlap_pct(ends) == pytest.approx(dco.band_overlap_pct(full))


# gain and fine margin

def test_kdco_linear_and_curved_bands():
    codes = np.array(dco.FINE_CODES, dtype=float)
    linear = 4e9 + 1.25e6 * codes
    curved = 4e9 + 2e6 * codes - 1e3 * codes ** 2
    slopes = dco.kdco_hz_per_lsb([linear, curved])
    assert slopes[0] == pytest.approx(1.25e6, rel=1e-9)
    assert slopes[1] == pytest.approx(2e6 - 2e3 * 256, rel=1e-9)


def test_kdco_sign_follows_the_table():
    codes = np.array(dco.FINE_CODES, dtype=float)
    falling = 4e9 - 1e6 * codes
    rising = 4e9 + 1e6 * codes
    assert dco.kdco_hz_per_lsb([falling, rising]) == pytest.approx([-1e6, 1e6])


def test_fine_margin_known_answer():
    freq = table([[4.1, 4.4, 4.7], [3.8, 4.05, 4.3], [3.6, 3.8, 4.0], [3.35, 3.55, 3.75]])
    # 3.5 -> band 3, 3.75 -> band 2, 4.0 -> band 1, 4.25 -> band 0 (mid 4.4 is nearer than 4.05)
    margins = [min(3.75 - 3.5, 3.5 - 3.35) / 3.5, min(4.0 - 3.75, 3.75 - 3.6) / 3.75,
               min(4.3 - 4.0, 4.0 - 3.8) / 4.0, min(4.7 - 4.25, 4.25 - 4.1) / 4.25]
    assert dco.fine_margin_pct(freq) == pytest.approx(100 * min(margins))
    assert dco.fine_margin_pct(freq) == pytest.approx(100 * 0.15 / 4.25)


def test_fine_margin_worst_target_in_either_order():
    freq = table([[4.1, 4.4, 4.7], [3.8, 4.05, 4.3], [3.6, 3.8, 4.0], [3.35, 3.55, 3.75]])
    forward = dco.fine_margin_pct(freq, targets=(3.5e9, 4.25e9))
    backward = dco.fine_margin_pct(freq, targets=(4.25e9, 3.5e9))
    assert forward == backward == pytest.approx(100 * 0.15 / 4.25)
    assert dco.fine_margin_pct(freq, targets=(3.5e9,)) == pytest.approx(100 * 0.15 / 3.5)


def test_fine_margin_negative_when_out_of_reach():
    freq = table([[5.0, 5.2, 5.4], [4.5, 4.7, 4.9]])
    assert dco.fine_margin_pct(freq, targets=(4.0e9,)) == pytest.approx(100 * (4.0 - 4.5) / 4.0)
    with pytest.raises(dco.MeasureError):
        dco.fine_margin_pct(freq, targets=())


def test_band_for_picks_the_nearest_mid_scale():
    freq = table([[4.1, 4.4, 4.7], [3.8, 4.05, 4.3], [3.6, 3.8, 4.0]])
    assert dco.band_for(freq, 4.0e9) == 1
    assert dco.band_for(freq, 3.7e9) == 2


# DAC carries

def linear_currents(step=1e-8, base=5e-4):
    codes = {0, 511} | {code for pair in dco.carry_codes() for code in pair}
    return {code: base + step * code for code in codes}


def test_carry_steps_are_one_lsb_for_an_ideal_dac():
    steps, lsb = dco.carry_steps_lsb(linear_currents())
    assert lsb == pytest.approx(1e-8)
    assert len(steps) == 15
    assert np.allclose(steps, 1.0)


def test_carry_step_catches_a_short_segment():
    currents = linear_currents()
    for code in range(96, 512):
        if code in currents:
            currents[code] -= 2e-8
    steps, _ = dco.carry_steps_lsb(currents)
    assert steps[2] == pytest.approx(-511 / 509, rel=1e-6)
    assert min(steps) < 0


def test_carry_steps_reject_missing_or_flat_data():
    currents = linear_currents()
    del currents[63]
    with pytest.raises(dco.MeasureError):
        dco.carry_steps_lsb(currents)
    flat = {code: 1e-4 for code in linear_currents()}
    with pytest.raises(dco.MeasureError):
        dco.carry_steps_lsb(flat)
    broken = linear_currents()
    broken[255] = float("nan")
    with pytest.raises(dco.MeasureError):
        dco.carry_steps_lsb(broken)


def test_dac_summary_worst_in_either_order():
    good = linear_currents()
    bad = linear_currents()
    for code in range(64, 512):
        if code in bad:
            bad[code] += 3e-9
    low = dco.dac_summary([good, bad])
    high = dco.dac_summary([bad, good])
    assert low["worst_carry_step_lsb"] == high["worst_carry_step_lsb"]
    assert low["worst_carry_step_lsb"] == pytest.approx(511 / 511.3, rel=1e-9)
    assert low["largest_carry_step_lsb"] == pytest.approx(1.3 * 511 / 511.3, rel=1e-9)
    assert low["dac_gain_spread_pct"] == pytest.approx(100 * 0.3 / 511.15, rel=1e-6)
    with pytest.raises(dco.MeasureError):
        dco.dac_summary([])


# codes, cells and logs

def test_code_bits_thermometer_and_binary():
    bits = dco.code_bits(5, 255)
    assert [bits[f"band{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [bits[f"t{k}"] for k in range(1, 16)] == [1] * 7 + [0] * 8
    assert [bits[f"b{k}"] for k in range(5)] == [1] * 5
    bits = dco.code_bits(31, 256)
    assert [bits[f"t{k}"] for k in range(1, 16)] == [1] * 8 + [0] * 7
    assert [bits[f"b{k}"] for k in range(5)] == [0] * 5
    with pytest.raises(ValueError):
        dco.code_bits(32, 0)
    with pytest.raises(ValueError):
        dco.code_bits(0, 512)


def test_called_cells_from_a_level():
    text = """.subckt top a b
xone a n1 leaf_a
xtwo n1 b
+ vdd leaf_b w=2
xthree a b inner
.ends
.subckt inner a b
xfour a b leaf_a
.ends
"""
    assert dco._called_cells(text) == ["leaf_a", "leaf_b"]


def test_mean_after_and_steps():
    time = np.linspace(0, 2e-9, 201)
    values = np.where(time < 1e-9, 5.0, 2.0)
    assert dco.mean_after(time, values, 1e-9) == pytest.approx(2.0)
    with pytest.raises(dco.MeasureError):
        dco.mean_after(time, values, 3e-9)
    assert dco.accepted_steps("Total iterations = 9\nAccepted timepoints = 3516\n") == 3516
    with pytest.raises(dco.MeasureError):
        dco.accepted_steps("no report")


def test_kdco_chord_where_mid_scale_is_missing():
    rows = table([[4.0, np.nan, 4.511], [3.0, 3.2, 3.4]])
    slopes = dco.kdco_hz_per_lsb(rows)
    assert slopes[0] == pytest.approx(1e6, rel=1e-9)
    assert slopes[1] == pytest.approx(0.4e9 / 511, rel=1e-4)


def test_fine_margin_with_mid_scale_of_few_bands():
    freq = table([[4.1, np.nan, 4.7], [3.8, 4.05, 4.3], [3.6, np.nan, 4.0], [3.35, 3.55, 3.75]])
    assert dco.band_for(freq, 4.0e9) == 1
    assert dco.band_for(freq, 4.4e9) == 0
    assert dco.fine_margin_pct(freq, targets=(4.0e9,)) == pytest.approx(100 * 0.2 / 4.0)
    assert dco.ratio_bands(freq, ratios=(14, 16)) == [3, 1]


# slot frequency

def differential(time, period, duty=0.5, delay=0.0, swing=0.4):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < duty, swing, -swing) + 0.0 * time


def test_window_frequency_known_answer_both_edges():
    time = np.linspace(0, 3e-9, 300001)
    wave = differential(time, 1 / 4e9, duty=0.4, delay=13e-12)
    times, signs = dco.crossings(time, wave)
    freq, drift = dco.window_frequency(times, signs, 0.5e-9, 3e-9)
    assert freq == pytest.approx(4e9, rel=1e-5)
    assert abs(drift) < 1e-3


def test_window_frequency_tells_a_factor_of_two_and_a_drift():
    time = np.linspace(0, 4e-9, 400001)
    slow = differential(time, 1 / 2e9)
    times, signs = dco.crossings(time, slow)
    assert dco.window_frequency(times, signs, 0.2e-9, 4e-9)[0] == pytest.approx(2e9, rel=1e-5)
    chirp = np.sin(2 * np.pi * (3e9 * time + 0.5 * 0.25e18 * time ** 2))
    times, signs = dco.crossings(time, chirp)
    freq, drift = dco.window_frequency(times, signs, 0.0, 4e-9)
    assert freq == pytest.approx(3e9 + 0.25e18 * 2e-9, rel=1e-2)
    assert drift > 5


def test_window_frequency_slots_of_one_record():
    time = np.linspace(0, 2e-9, 200001)
    wave = np.where(time < 1e-9, differential(time, 1 / 5e9), differential(time, 1 / 4e9, delay=1e-9))
    times, signs = dco.crossings(time, wave)
    assert dco.window_frequency(times, signs, 0.1e-9, 1e-9)[0] == pytest.approx(5e9, rel=1e-4)
    assert dco.window_frequency(times, signs, 1.1e-9, 2e-9)[0] == pytest.approx(4e9, rel=1e-4)


def test_window_frequency_rejects_bad_input():
    time = np.linspace(0, 1e-9, 10001)
    times, signs = dco.crossings(time, differential(time, 1 / 4e9))
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(times, signs, 0.0, 0.3e-9)
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(times, signs, 0.5e-9, 0.4e-9)
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(times, signs[:-1], 0.0, 1e-9)
    same = np.ones_like(signs)
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(times, same, 0.0, 1e-9)
    broken = times.copy()
    broken[2] = np.nan
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(broken, signs, 0.0, 1e-9)
    with pytest.raises(dco.MeasureError):
        dco.crossings(time, np.zeros(10))


# tuning runs

def test_sweep_changes_fine_once_per_code():
    points = [(1, 0), (0, 511), (0, 0), (1, 511), (2, 0), (2, 256), (2, 511)]
    assert dco.sweep(points) == [(0, 0), (1, 0), (2, 0), (2, 256), (2, 511), (1, 511), (0, 511)]
    ends = dco.sweep([(band, fine) for band in range(32) for fine in (0, 511)])
    assert sum(1 for a, b in zip(ends, ends[1:]) if a[1] != b[1]) == 1


def test_slot_plan_settles_longer_after_a_fine_step():
    starts, windows, stop = dco.slot_plan([(0, 0), (31, 0), (31, 511)])
    assert starts[0] == 0.0
    assert windows[0][0] == pytest.approx(dco.SETTLE_FINE_S)
    assert windows[1][0] - starts[1] == pytest.approx(dco.SETTLE_FINE_S)
    assert windows[2][0] - starts[2] == pytest.approx(dco.SETTLE_FINE_S)
    slow = windows[1][1] - windows[1][0]
    fast = windows[0][1] - windows[0][0]
    assert slow / fast == pytest.approx(1 + 31 * dco.BAND_SLOWING)
    assert stop == pytest.approx(windows[2][1])
    assert all(a < b for a, b in zip(starts, starts[1:]))


def test_chunks_split_evenly():
    points = [(band, 0) for band in range(64)]
    groups = dco.chunks(points, slots=12, workers=2)
    assert len(groups) == 6
    assert sum(len(group) for group in groups) == 64
    assert max(len(group) for group in groups) <= 12
    assert [point for group in groups for point in group] == points
    assert len(dco.chunks(points[:3], slots=12, workers=2)) == 2
    with pytest.raises(ValueError):
        dco.chunks([], slots=12)


def test_tune_params_pad_and_check():
    lines = dco.tune_params([(9, 0), (9, 511)], step="5p")
    starts, _, stop = dco.slot_plan([(9, 0), (9, 511)])
    assert lines[0] == f".param stop={stop:.12g} maxstep=5p"
    at = [float(item.split("=")[1]) for item in lines[1].split()[1:]]
    assert len(at) == dco.SLOTS - 1
    assert at[0] == pytest.approx(starts[1])
    assert all(a < b for a, b in zip(at, at[1:]))
    assert at[1] > stop
    assert lines[2].split()[1:4] == ["band1=9", "band2=9", "band3=9"]
    fines = lines[3].split()[1:]
    assert fines[:3] == ["fine1=0", "fine2=511", "fine3=511"]
    assert len(fines) == dco.SLOTS
    with pytest.raises(ValueError):
        dco.tune_params([])
    with pytest.raises(ValueError):
        dco.tune_params([(0, 512)])
    with pytest.raises(ValueError):
        dco.tune_params([(0, 0)] * (dco.SLOTS + 1))


def test_tune_deck_carries_every_slot():
    text = dco.TUNE_DECK.read_text()
    for slot in range(2, dco.SLOTS + 1):
        assert f"{{at{slot}+edge}}" in text
    for slot in range(1, dco.SLOTS + 1):
        assert f"codebit(band{slot},4)" in text
        assert f"thermbit(fine{slot},15)" in text
    for pin in dco.DCO_PINS:
        assert f"v{pin} {pin}_src 0" in text
    for vector in dco.TUNE_VECTORS:
        assert text.count(vector) >= 2


# bias offsets and standby

def test_shift_summary_known_answer_and_worst_in_either_order():
    first = dco.shift_summary(4e9, {"xbias.nreplica": 4.04e9, "xbias.nstarve": 3.98e9})
    second = dco.shift_summary(4e9, {"xbias.nstarve": 3.98e9, "xbias.nreplica": 4.04e9})
    for summary in (first, second):
        assert summary["worst_device"] == "xbias.nreplica"
        assert summary["dco_bias_shift_pct_per_10mv"] == pytest.approx(1.0)
        assert summary["shift_pct"]["xbias.nstarve"] == pytest.approx(-0.5)
        assert summary["three_sigma_pct"] == pytest.approx(3 * np.sqrt(1.0 + 0.25))
    falling = dco.shift_summary(4e9, {"xbias.nampa": 3.9e9, "xbias.nampb": 4.01e9})
    assert falling["worst_device"] == "xbias.nampa"
    assert falling["dco_bias_shift_pct_per_10mv"] == pytest.approx(2.5)


def test_shift_summary_rejects_missing_runs():
    with pytest.raises(dco.MeasureError):
        dco.shift_summary(4e9, {})
    with pytest.raises(dco.MeasureError):
        dco.shift_summary(float("nan"), {"xbias.nreplica": 4e9})
    with pytest.raises(dco.MeasureError):
        dco.shift_summary(4e9, {"xbias.nreplica": float("nan")})


def test_offset_lines_and_their_echo():
    lines = dco.offset_lines("xbias.nreplica")
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "alter @n.xdco.xbias.nreplica[delvtrand] = 0.01" in lines
    log = "@n.xdco.xbias.nreplica[delvtrand] = 1.000000e-02\n"
    assert dco.applied_offset(log, "xbias.nreplica") == pytest.approx(0.01)
    with pytest.raises(dco.MeasureError):
        dco.applied_offset(log, "xbias.nstarve")
    with pytest.raises(ValueError):
        dco.offset_lines("nreplica")


def test_standby_summary_takes_the_last_nanosecond():
    time = np.linspace(0, 6e-9, 6001)
    current = np.where(time < 4e-9, -1e-3, np.where(time < 5e-9, -3e-9, -1e-9))
    summary = dco.standby_summary(time, current, 6e-9)
    assert summary["standby_current_a"] == pytest.approx(1e-9, rel=1e-2)
    assert summary["standby_current_before_a"] == pytest.approx(3e-9, rel=1e-2)
    with pytest.raises(dco.MeasureError):
        dco.standby_summary(time[:3000], current[:3000], 6e-9)
    with pytest.raises(dco.MeasureError):
        dco.standby_summary(time, current[:-1], 6e-9)


def test_parse_points():
    assert dco.parse_points(["9,256", " 0,511"]) == [(9, 256), (0, 511)]
    with pytest.raises(ValueError):
        dco.parse_points(["9;256"])
    with pytest.raises(ValueError):
        dco.parse_points(["32,0"])


def test_band_estimates_known_answer():
    guess = dco.band_estimates(6.2e9, 2.2e9)
    assert guess[0] == pytest.approx(6.2e9)
    assert guess[31] == pytest.approx(2.2e9)
    assert guess[10] == pytest.approx(6.2e9 / (1 + 10 * (6.2 / 2.2 - 1) / 31))
    with pytest.raises(dco.MeasureError):
        dco.band_estimates(2.2e9, 6.2e9)
    with pytest.raises(dco.MeasureError):
        dco.band_estimates(float("nan"), 2.2e9)


def test_slot_plan_windows_follow_the_estimates():
    points = [(0, 0), (1, 0)]
    _, windows, _ = dco.slot_plan(points, {(0, 0): 6e9, (1, 0): 3e9})
    fast = windows[0][1] - windows[0][0]
    slow = windows[1][1] - windows[1][0]
    assert fast == pytest.approx(dco.WINDOW_PERIODS / (dco.ESTIMATE_MARGIN * 6e9))
    assert slow == pytest.approx(2 * fast)
    _, floor, _ = dco.slot_plan(points)
    assert floor[0][1] - floor[0][0] == pytest.approx(dco.WINDOW_PERIODS / dco.FLOOR_HZ)


def test_cold_start_settles_longer_and_is_recognised(tmp_path):
    points = [(0, 0), (1, 0)]
    _, warm, _ = dco.slot_plan(points)
    _, cold, _ = dco.slot_plan(points, cold=True)
    assert warm[0][0] == pytest.approx(dco.SETTLE_FINE_S)
    assert cold[0][0] == pytest.approx(dco.SETTLE_COLD_S)
    assert cold[1][0] - cold[0][1] == pytest.approx(warm[1][0] - warm[0][1])
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n")
    assert not dco.operating_point_failed(deck)
    (tmp_path / "run.log").write_text("Error: The operating point could not be simulated successfully.\n")
    assert dco.operating_point_failed(deck)
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert not dco.operating_point_failed(deck)


# seeded range

def test_range_points_hold_the_ends_and_the_target_bands():
    points = dco.range_points("ss_hot")
    assert points[:2] == [(31, 0), (0, 511)]
    assert set(points[2:]) == {(7, 0), (7, 511), (2, 0), (2, 511)}
    with pytest.raises(ValueError):
        dco.range_points("nokit_corner")


def test_seeded_summary_known_answer_in_either_order():
    first = {(0, 511): 4.6e9, (31, 0): 3.0e9}
    second = {(0, 511): 4.1e9, (31, 0): 3.6e9}
    for order in ((1, 2), (2, 1)):
        points = {seed: (first if seed == 1 else second) for seed in order}
        summary = dco.seeded_summary(points)
        assert summary["lowest_top_ghz"] == pytest.approx(4.1)
        assert summary["lowest_top_seed"] == 2
        assert summary["highest_bottom_ghz"] == pytest.approx(3.6)
        assert summary["top_short_pct"] == pytest.approx(100 * (4.25 / 4.1 - 1))
        assert summary["bottom_short_pct"] == pytest.approx(100 * (1 - 3.5 / 3.6))
        assert summary["covered"] is False
    covered = dco.seeded_summary({1: first})
    assert covered["covered"] is True
    assert covered["top_short_pct"] == 0.0 and covered["bottom_short_pct"] == 0.0


def test_seeded_summary_rejects_missing_or_broken_points():
    with pytest.raises(dco.MeasureError):
        dco.seeded_summary({})
    with pytest.raises(dco.MeasureError):
        dco.seeded_summary({1: {(0, 511): 4.6e9}})
    with pytest.raises(dco.MeasureError):
        dco.seeded_summary({1: {(0, 511): 4.6e9, (31, 0): float("nan")}})
    with pytest.raises(dco.MeasureError):
        dco.seeded_summary({1: {(0, 511): -4.6e9, (31, 0): 3.0e9}})


def test_three_crossings_give_one_period_whatever_the_duty_cycle():
    period = 250e-12
    times = np.array([100e-12, 100e-12 + 0.58 * period, 100e-12 + period])
    signs = np.array([1.0, -1.0, 1.0])
    freq, drift = dco.window_frequency(times, signs, 0.0, 1e-9, minimum_crossings=dco.MINIMUM_CROSSINGS)
    assert freq == pytest.approx(1 / period, rel=1e-9)
    assert np.isnan(drift)
    with pytest.raises(dco.MeasureError):
        dco.window_frequency(times[:2], signs[:2], 0.0, 1e-9, minimum_crossings=dco.MINIMUM_CROSSINGS)


def test_windows_hold_three_crossings_at_the_estimate_margin():
    estimates = {(5, 0): 4e9}
    _, windows, _ = dco.slot_plan([(5, 0)], estimates)
    start, stop = windows[0]
    slowest = dco.ESTIMATE_MARGIN * 4e9
    assert (stop - start) * slowest == pytest.approx(dco.WINDOW_PERIODS)
    assert 2 * (stop - start) * slowest >= dco.MINIMUM_CROSSINGS


def test_the_fine_rise_keeps_the_window_at_any_dac_range():
    assert dco.ESTIMATE_MARGIN * dco.FINE_RISE < 1.0
    for rise in (1.0, 1.14, 1.2):
        _, windows, _ = dco.slot_plan([(3, 511)], {(3, 511): dco.FINE_RISE * 4e9})
        start, stop = windows[0]
        assert (stop - start) * 4e9 * rise >= dco.WINDOW_PERIODS


def test_slot_plan_settles_short_only_after_a_step_to_the_next_band():
    starts, windows, _ = dco.slot_plan([(5, 0), (6, 0), (5, 0), (3, 0), (3, 511), (4, 511)])
    settles = [window[0] - start for start, window in zip(starts, windows)]
    short, long = dco.SETTLE_BAND_S, dco.SETTLE_FINE_S
    assert settles == pytest.approx([long, short, short, long, long, short])


def fake_tuning(calls, lows, highs, bulge=0.0048):
    """tune_runs in place of ngspice: ends as given, mid-scale BULGE above the straight line between them."""

    def tune_runs(corner, folder, points, workers=2, prefix="tune", **_):
        calls.append((prefix, sorted(points)))
        results = []
        for band, fine in points:
            low, high = lows[band], highs[band]
            freq = {0: low, 511: high}.get(fine, (1 + bulge) * (low + high) / 2)
            results.append({"band": band, "fine": fine, "freq_hz": freq, "drift_pct": 0.0, "ring_current_a": 6e-4,
                            "run": prefix, "seconds": 1.0, "steps": 10})
        return [{"run": prefix, "points": results, "cpu_seconds": 1.0, "steps": 10, "cold": False}]

    return tune_runs


def test_measure_bands_runs_the_middle_that_a_measured_middle_makes_nearest(monkeypatch, tmp_path):
    # the typical table: the straight lines put band 9 nearest 4 GHz, its measured middle 0.48 % above
    # the line puts band 10 nearer, so band 10 is run in a second pass
    lows = 3.6663e9 * (1 + 0.0368 * 9) / (1 + 0.0368 * np.arange(32))
    highs = 1.2099 * lows
    calls = []
    monkeypatch.setattr(dco, "tune_runs", fake_tuning(calls, lows, highs))
    summary = dco.measure_bands(dco.CORNERS["tt"], tmp_path, 1)
    middles = [(prefix, [band for band, fine in points]) for prefix, points in calls if prefix.startswith("mid")]
    assert middles[0][0] == "mid0" and 9 in middles[0][1] and 10 not in middles[0][1]
    assert middles[1] == ("mid1", [10])
    table = np.array(summary["freq_hz"])
    assert summary["band_4ghz"] == 10
    assert all(np.isfinite(table[band, dco.MID_INDEX]) for band in summary["ratio_bands"])


def test_measure_bands_fails_where_the_middles_do_not_settle(monkeypatch, tmp_path):
    lows = 3.6663e9 * (1 + 0.0368 * 9) / (1 + 0.0368 * np.arange(32))
    monkeypatch.setattr(dco, "tune_runs", fake_tuning([], lows, 1.2099 * lows))
    monkeypatch.setattr(dco, "MID_PASSES", 1)
    with pytest.raises(dco.MeasureError, match=r"bands \[.*10.*\] became nearest"):
        dco.measure_bands(dco.CORNERS["tt"], tmp_path, 1)
