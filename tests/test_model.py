import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from model import (
    Loop,
    ParameterError,
    band_search_margin,
    cold_lock_time,
    controller_z,
    design_gains,
    kdco_at,
    load_params,
    lock_codes,
    loop_margins,
    margins,
    model_error_pct,
    relock_time,
    settle,
    settled_cycle,
    t_target,
    validate,
)
from model.__main__ import main
from model.loop import scaled_bands
from model.sequence import band_search, greatest, least, trim_n_ref

EXAMPLE = Path(__file__).parent / "cases" / "model_tt_example.json"

# a linear DCO whose band 16 runs at exactly 4 GHz at FINE 256, and a TDC of exactly 256 stages a period
K_DCO = 1.953125e6
LSB = 4e-9 / 256


def linear_bands(step=1.04, steps=None):
    steps = steps or {}
    bands, scale = [], step**16
    for band in range(32):
        if band:
            scale /= steps.get(band, step)
        mid = 4e9 * scale
        bands.append([mid - 256 * K_DCO * scale, mid, mid + 255 * K_DCO * scale])
    return bands


def linear_params(**changes):
    params = {
        "corner": "tt",
        "f_ref_hz": 250e6,
        "ratio_n": 16,
        "band_freq_hz": linear_bands(),
        "tdc_lsb_s": LSB,
        "n_ref": 256,
        "kp": 0.5,
        "ki": 0.0,
        "target_units": 24,
        "delay_cycles": 1.5,
        "wake_s": 20e-9,
    }
    params.update(changes)
    return validate(params)


# parameters


def test_example_loads():
    params = load_params(EXAMPLE)
    assert params["ratio_n"] == 16
    assert len(params["band_freq_hz"]) == 32


@pytest.mark.parametrize("key", ["f_ref_hz", "band_freq_hz", "n_ref", "kp", "ki", "wake_s", "corner"])
def test_missing_key_raises(key):
    params = json.loads(EXAMPLE.read_text())
    del params[key]
    with pytest.raises(ParameterError, match=key):
        validate(params)


@pytest.mark.parametrize(
    "key, value",
    [
        ("f_ref_hz", "250e6"),
        ("f_ref_hz", float("nan")),
        ("ratio_n", 16.5),
        ("ratio_n", 18),
        ("tdc_lsb_s", -12e-12),
        ("n_ref", True),
        ("kp", 0.3),
        ("ki", 0.03),
        ("delay_cycles", 1.0),
        ("target_units", -1),
        ("band_freq_hz", [[4e9, 4.1e9, 4.2e9]] * 31),
        ("band_freq_hz", [[4e9, 4.1e9]] * 32),
        ("band_freq_hz", [[4.2e9, 4.1e9, 4e9]] * 32),
    ],
)
def test_garbled_value_raises(key, value):
    params = json.loads(EXAMPLE.read_text())
    params[key] = value
    with pytest.raises(ParameterError):
        validate(params)


def test_unknown_key_and_band_order_raise():
    params = json.loads(EXAMPLE.read_text())
    with pytest.raises(ParameterError, match="unknown"):
        validate({**params, "kd": 1.0})
    params["band_freq_hz"] = params["band_freq_hz"][::-1]
    with pytest.raises(ParameterError, match="fall"):
        validate(params)


def test_broken_json_raises(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ParameterError):
        load_params(path)
    with pytest.raises(OSError):
        load_params(tmp_path / "absent.json")


# bands and codes


def test_kdco_of_linear_and_quadratic_bands():
    params = linear_params()
    assert kdco_at(params, 16, 100) == pytest.approx(K_DCO, rel=1e-9)
    quadratic = copy.deepcopy(params)
    quadratic["band_freq_hz"][16] = [3.5e9, 4e9 + 0.5e8, 4.4e9]
    # f = 3.5e9 + b x + c x^2 through the three points, slope b + 2 c x
    c = (4.4e9 - 3.5e9 - 511 / 256 * 0.55e9) / (511 * 511 - 511 * 256)
    b = 0.55e9 / 256 - c * 256
    assert kdco_at(quadratic, 16, 400) == pytest.approx(b + 2 * c * 400, rel=1e-9)


def test_lock_codes_pick_nearest_band():
    params = linear_params()
    assert lock_codes(params, 16) == (16, pytest.approx(256, abs=1e-6))
    band, fine = lock_codes(params, 17)
    mids = [row[1] for row in params["band_freq_hz"]]
    assert band == int(np.argmin([abs(math.log(mid / 4.25e9)) for mid in mids]))
    assert 0 <= fine <= 511


def test_target_offset():
    assert t_target(linear_params()) == pytest.approx(24 * 4e-9 / 1024)


# loop gains and margins


def test_margin_of_proportional_loop_by_hand():
    # L = g / (z (z - 1)): |L| = g / (2 sin(wT/2)), phase -90 - 1.5 wT; g = 2 sin 15 deg puts wT at 30 deg
    result = loop_margins(2 * math.sin(math.radians(15)), 1.0, 0.0, 1.5, 250e6)
    assert result.crossover_hz == pytest.approx(250e6 / 12, rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(45, abs=0.01)


def test_margin_and_bandwidth_without_load_delay_by_hand():
    # L = g / (z - 1): g = 2 sin 22.5 deg crosses at wT = 45 deg with 67.5 deg of margin
    result = loop_margins(2 * math.sin(math.radians(22.5)), 1.0, 0.0, 0.5, 250e6)
    assert result.crossover_hz == pytest.approx(250e6 / 8, rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(67.5, abs=0.01)
    # H = g / (z - 1 + g) with g = 1/2 is down 3 dB where cos wT = 3/4
    result = loop_margins(0.5, 1.0, 0.0, 0.5, 250e6)
    assert result.bandwidth_hz == pytest.approx(math.acos(0.75) / (2 * math.pi) * 250e6, rel=1e-4)


def test_backward_difference_on_a_step():
    numerator, denominator = controller_z(0.625, 0.03125)
    response = lfilter(numerator, denominator, np.ones(12))
    assert response == pytest.approx(0.625 + 0.03125 * np.arange(1, 13))


def test_integer_filter_follows_backward_difference():
    params = load_params(EXAMPLE)
    loop = Loop(params, 11, 256, 256, 0.0)
    error = 16
    codes = [loop.filter(params["target_units"] + error) for _ in range(10)]
    numerator, denominator = controller_z(params["kp"], params["ki"])
    expected = 256 + lfilter(numerator, denominator, np.full(10, error))
    assert codes == [math.floor(value + 0.5) for value in expected]
    loop = Loop(params, 11, 256, 256, 0.0)
    assert loop.filter(params["target_units"] - error) < 256


def test_design_gains_hit_the_design_point():
    params = load_params(EXAMPLE)
    design = design_gains(params)
    for gain, (first, second) in ((design["kp"], design["kp_shifts"]), (design["ki"], design["ki_shifts"])):
        assert gain == sum(2.0**-shift for shift in (first, second) if shift)
    assert design["crossover_hz"] == pytest.approx(8.5e6, rel=0.1)
    assert 3.5 < design["crossover_hz"] / design["zero_hz"] < 6
    assert (design["kp"], design["ki"]) == (params["kp"], params["ki"])


def test_example_margins_over_gain_spread():
    result = margins(load_params(EXAMPLE))
    assert result["nominal"].phase_margin_deg > 55
    assert result["low"].bandwidth_hz < result["nominal"].bandwidth_hz < result["high"].bandwidth_hz
    assert 10e6 < result["low"].bandwidth_hz and result["high"].bandwidth_hz < 25e6


# settling


def test_first_order_loop_step_response_closed_form():
    # a proportional filter makes a first-order loop; with the load delay it runs
    # x[k+1] = x[k] - g x[k-1], and g = 1/4 has the double root 1/2, so x[k] = x0 (1 + k) / 2^k
    params = linear_params()
    for start in (300e-12, -300e-12):
        trace = settle(params, start, 14, 16, 256, 256, baseline=False)
        expected = start * (1 + np.arange(14)) / 2.0 ** np.arange(14)
        assert np.max(np.abs(trace.phase_error_s - expected)) < 10e-12
        assert np.sign(trace.fine[0] - 256) == np.sign(start)


def test_baseline_reading_delays_the_loop_by_one_cycle():
    params = linear_params()
    trace = settle(params, 300e-12, 14, 16, 256, 256)
    assert trace.fine[0] == 256 and trace.e[0] == 0
    expected = 300e-12 * np.r_[1, np.arange(1, 14) / 2.0 ** np.arange(13)]
    assert np.max(np.abs(trace.phase_error_s - expected)) < 10e-12


def test_decode_reads_the_window():
    params = linear_params()
    trace = settle(params, 1e-12, 3, 16, 256, 256, baseline=False)
    # the first reading counts from the reset ring position: six stages of T/256
    assert trace.e[0] == 24
    trace = settle(params, -2 * t_target(params) - 1e-12, 3, 16, 256, 256, baseline=False)
    assert trace.e[0] == -24


def test_settled_cycle():
    errors = np.r_[np.full(10, 100e-12), np.zeros(20)]
    # the window of cycles 9 to 16 is the first to hold one 100 ps cycle only
    assert settled_cycle(errors) == 17
    assert settled_cycle(np.full(30, 30e-12)) is None
    assert settled_cycle(np.zeros(30)) == 8


# agreement figure


def test_model_error_of_a_loop_with_half_the_gain():
    params = load_params(EXAMPLE)
    band, fine = lock_codes(params, 16)
    full = settle(params, 300e-12, 40, band, round(fine), fine)
    half = scaled_bands(params, dac_gain_scale=0.5)
    band, fine = lock_codes(half, 16)
    slow = settle(params, 300e-12, 40, band, round(fine), fine, plant=half)
    assert model_error_pct(slow.phase_error_s, full.phase_error_s) > 35
    assert model_error_pct(full.phase_error_s, full.phase_error_s) == 0


def test_model_error_known_answer_and_bad_input():
    reference = np.array([3.0, -4.0, 0.0, 0.0])
    assert model_error_pct(reference * 1.1, reference) == pytest.approx(10)
    with pytest.raises(ValueError):
        model_error_pct([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        model_error_pct([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        model_error_pct([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(ValueError):
        model_error_pct([1.0, 2.0], [0.0, 0.0])


# worst cases


def test_worst_picks_in_both_orders():
    small = {"value": 1.0}
    large = {"value": 2.0}
    assert greatest(greatest(None, small, "value"), large, "value") is large
    assert greatest(greatest(None, large, "value"), small, "value") is large
    assert least(least(None, small, "value"), large, "value") is small
    assert least(least(None, large, "value"), small, "value") is small
    endless = {"value": math.inf}
    assert greatest(greatest(None, endless, "value"), large, "value") is endless


def test_band_search_margin_finds_the_wide_step_in_both_orders():
    uniform = band_search_margin(linear_params(band_freq_hz=linear_bands(1.03)), dac_gain_scale=1)
    low_end = linear_params(band_freq_hz=linear_bands(1.03, {21: 1.05}))
    high_end = linear_params(band_freq_hz=linear_bands(1.03, {14: 1.05}))
    first = band_search_margin(low_end, dac_gain_scale=1)
    second = band_search_margin(high_end, dac_gain_scale=1)
    assert first["margin_pct"] < uniform["margin_pct"] - 0.5
    assert second["margin_pct"] < uniform["margin_pct"] - 0.5
    assert first["band"] in (20, 21) and second["band"] in (13, 14)


def test_band_search_margin_by_hand():
    # with 3% steps the slower band is kept for a target sqrt(1.03) (1 + error) above its mid, the
    # DAC at 80% tops out at (0.875 + 0.8 (1.1245 - 0.875)) / (0.875 + 0.8 x 0.125) of the new mid,
    # and the room is taken against the code needed after a 1% drift
    result = band_search_margin(linear_params(band_freq_hz=linear_bands(1.03)))
    error = 2 * LSB / 4e-9
    top = (0.875 + 0.8 * (255 / 256 * 0.125 + 0.125)) / (0.875 + 0.8 * 0.125)
    target = math.sqrt(1.03) * (1 + error)
    assert result["direction"] == "up"
    assert result["margin_pct"] == pytest.approx(100 * (0.99 * top / target - 1), abs=0.01)


# sequences


def test_trim_and_band_search():
    params = linear_params()
    rng = np.random.default_rng(3)
    assert trim_n_ref(params, rng) == 256
    assert band_search(params, params, rng) == 16
    shifted = scaled_bands(params, frequency_scale=1.04**3)
    assert band_search(params, shifted, rng) == 19


def test_relock_moves_fine_against_the_drift():
    params = linear_params(ki=0.03125)
    hold = 256
    for drift in (0.01, -0.01):
        time_s, trace = relock_time(params, np.random.default_rng(1), 1.0, 0.0, drift)
        expected = hold - drift * 4e9 / K_DCO
        # the drift read over four open-loop cycles is preloaded before the loop closes
        assert trace["fine"][5] == hold
        assert trace["fine"][6] == pytest.approx(expected, abs=3)
        assert np.mean(trace["fine"][-16:]) == pytest.approx(expected, abs=3)
        assert time_s < 250e-9


def test_cold_lock_on_example():
    time_s, trace = cold_lock_time(load_params(EXAMPLE), np.random.default_rng(1))
    assert trace.band == lock_codes(load_params(EXAMPLE), 16)[0]
    assert trace.start_s < time_s < 3e-6
    assert np.mean(np.abs(trace.phase_error_s[-16:])) < 20e-12


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(EXAMPLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == [
        "model_phase_margin_deg",
        "model_bandwidth_mhz",
        "model_cold_lock_us",
        "model_relock_ns",
        "band_search_margin_pct",
    ]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
    broken = tmp_path / "broken.json"
    broken.write_text("[]")
    assert main([str(broken)]) != 0
