import numpy as np
import pytest

from benches import dco


def square(time, period, delay=0.0, vdd=0.7):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


def table(rows):
    return np.asarray(rows, dtype=float) * 1e9


# edges and frequency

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


def test_frequency_known_answer_and_skip():
    time = np.linspace(0, 4e-9, 80001)
    wave = square(time, 1 / 4e9, delay=10e-12)
    edges = dco.rising_edges(time, wave, 0.35)
    assert dco.frequency(edges) == pytest.approx(4e9, rel=1e-4)
    slow_start = np.concatenate([[0.1e-9, 0.9e-9], edges[edges > 1e-9]])
    assert dco.frequency(slow_start) == pytest.approx(4e9, rel=1e-4)
    assert dco.frequency(slow_start, skip=0.0) == pytest.approx(4e9, rel=1e-4)


def test_frequency_drops_a_late_first_pulse():
    # PH0 released at 1.0 ns, one pulse swallowed, then a steady 578 ps period (ss_hot, band 31)
    edges = np.array([1000.6, 2222.7, 2800.3, 3378.3, 3956.3]) * 1e-12
    assert dco.frequency(edges) == pytest.approx(1 / 578e-12, rel=1e-3)
    assert 3 / (edges[3] - edges[0]) < 0.8 / 578e-12


def test_settled_edges_keep_a_steady_train():
    edges = 1e-9 + np.arange(8) * 250e-12
    assert np.array_equal(dco.settled_edges(edges), edges)
    late = np.concatenate([[0.5e-9], edges])
    assert np.array_equal(dco.settled_edges(late), edges)
    with pytest.raises(dco.MeasureError):
        dco.settled_edges([1e-9])


def test_frequency_tells_a_factor_of_two():
    edges = 1e-9 + np.arange(12) * 200e-12
    assert dco.frequency(edges) == pytest.approx(5e9, rel=1e-9)
    assert dco.frequency(edges[::2]) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_rejects_bad_edges():
    with pytest.raises(dco.MeasureError):
        dco.frequency([1.1e-9, 1.3e-9])
    with pytest.raises(dco.MeasureError):
        dco.frequency([1.5e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9])
    with pytest.raises(dco.MeasureError):
        dco.frequency([1.2e-9, np.nan, 1.6e-9, 1.8e-9, 2.0e-9])
    with pytest.raises(dco.MeasureError):
        dco.frequency(np.arange(10) * 1e-10)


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
        dco.band_overlap_pct(table([[5.0, np.nan, 5.4], [4.8, 5.0, 5.2]]))
    with pytest.raises(dco.MeasureError):
        dco.band_overlap_pct(table([[5.0, 0.0, 5.4], [4.8, 5.0, 5.2]]))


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
