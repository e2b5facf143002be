import copy
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from model import (
    Controller,
    Loop,
    ParameterError,
    RegisterError,
    aligned_response,
    band_frequency,
    band_search_margin,
    cold_lock_time,
    controller_of,
    controller_z,
    design_gains,
    design_loop_gain,
    expected_gain_reading,
    first_acting_edge,
    gain_scale_code,
    gain_target,
    kdco_at,
    load_params,
    lock_codes,
    loop_margins,
    margin_cases,
    margins,
    measure_gain,
    model_error_pct,
    period_reading,
    relock_time,
    relock_worst,
    reset_gains,
    reset_registers,
    reset_shifts,
    relock_cases,
    relock_trials,
    scaled_loop_gain,
    settle,
    settled_cycle,
    t_target,
    validate,
)
from model.__main__ import main
from model.loop import case_label, open_loop_s, scaled_bands
from model.registers import REG_BLOCK
from model.settle import ACTING_EDGE_AFTER_RELEASE
from model.sequence import (
    LAUNCH_CYCLES,
    RAIL_CYCLES,
    TRIM_CYCLES,
    TRIM_WINDOWS,
    WAKE_RELEASE_CYCLES,
    band_search,
    greatest,
    least,
    search_cycles,
    trim_n_ref,
    watch_rail,
)

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "model_tt_example.json"
FITTED = [CASES / f"model_{corner}_fitted.json" for corner in ("tt", "ss_hot", "ff_cold")]
# the settling run's first DIV edge pairs with the release edge
START = ACTING_EDGE_AFTER_RELEASE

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


# register defaults


def register_block(tmp_path, **shifts):
    """A copy of the register block with some reset lines rewritten."""
    text = REG_BLOCK.read_text()
    for field, literal in shifts.items():
        name = field.upper() + "_RESET"
        text, count = re.subn(rf"({name}\s*=\s*)[^;]*;", rf"\g<1>{literal};", text)
        assert count == 1
    path = tmp_path / "reg_block.sv"
    path.write_text(text)
    return path


def test_reset_gains_of_the_register_block():
    assert reset_shifts() == {"kp_shift_a": 1, "kp_shift_b": 3, "ki_shift_c": 5, "ki_shift_d": 0}
    assert reset_gains() == (0.625, 0.03125)


def test_reset_gains_follow_the_file(tmp_path):
    path = register_block(tmp_path, kp_shift_a="4'd2", kp_shift_b="4'd0", ki_shift_c="4'd6", ki_shift_d="4'd7")
    assert reset_gains(path) == (0.25, 2.0**-6 + 2.0**-7)


@pytest.mark.parametrize(
    "shifts",
    [
        {"kp_shift_b": "4'h3"},
        {"ki_shift_c": "5"},
        {"ki_shift_c": "4'd16"},
        {"kp_shift_a": "4'd0", "kp_shift_b": "4'd0"},
    ],
)
def test_garbled_reset_gain_raises(tmp_path, shifts):
    with pytest.raises(RegisterError):
        reset_gains(register_block(tmp_path, **shifts))


def test_missing_or_doubled_reset_gain_raises(tmp_path):
    text = REG_BLOCK.read_text()
    line = re.search(r".*KI_SHIFT_D_RESET\s*=.*\n", text).group(0)
    missing = tmp_path / "missing.sv"
    missing.write_text(text.replace(line, ""))
    with pytest.raises(RegisterError, match="KI_SHIFT_D_RESET"):
        reset_shifts(missing)
    doubled = tmp_path / "doubled.sv"
    doubled.write_text(text.replace(line, line + line))
    with pytest.raises(RegisterError, match="twice"):
        reset_shifts(doubled)
    with pytest.raises(OSError):
        reset_shifts(tmp_path / "absent.sv")


def test_sequence_registers_of_the_register_block():
    registers = reset_registers()
    assert registers["boost_cycles"] == 40
    assert registers["bias_wait"] == 25
    assert registers["wake_wait"] == 10
    assert registers["gain_target"] == 85


def test_sequence_registers_follow_the_file(tmp_path):
    path = register_block(tmp_path, boost_cycles="8'd16", wake_wait="8'd200", gain_target="10'd1000")
    registers = reset_registers(path)
    assert (registers["boost_cycles"], registers["wake_wait"], registers["gain_target"]) == (16, 200, 1000)


@pytest.mark.parametrize(
    "lines",
    [
        {"gain_target": "8'd85"},
        {"gain_target": "10'd1024"},
        {"wake_wait": "8'h0a"},
        {"bias_wait": "25"},
        {"boost_cycles": "8'd0"},
        {"wake_wait": "8'd"},
    ],
)
def test_garbled_sequence_register_raises(tmp_path, lines):
    with pytest.raises(RegisterError):
        reset_registers(register_block(tmp_path, **lines))


@pytest.mark.parametrize("name", ["BOOST_CYCLES_RESET", "BIAS_WAIT_RESET", "WAKE_WAIT_RESET", "GAIN_TARGET_RESET"])
def test_missing_or_doubled_sequence_register_raises(tmp_path, name):
    text = REG_BLOCK.read_text()
    line = re.search(rf".*{name}\s*=.*\n", text).group(0)
    missing = tmp_path / "missing.sv"
    missing.write_text(text.replace(line, ""))
    with pytest.raises(RegisterError, match=name):
        reset_registers(missing)
    doubled = tmp_path / "doubled.sv"
    doubled.write_text(text.replace(line, line + line))
    with pytest.raises(RegisterError, match="twice"):
        reset_registers(doubled)


def test_benches_and_example_take_the_register_gains():
    from benches import cosim, run

    assert run.gains() == reset_gains()
    shifts = reset_shifts()
    for preset, field in (("kp_a", "kp_shift_a"), ("kp_b", "kp_shift_b"), ("ki_c", "ki_shift_c"), ("ki_d", "ki_shift_d")):
        assert cosim.PRESETS[preset][1] == shifts[field]
    params = load_params(EXAMPLE)
    assert (params["kp"], params["ki"]) == reset_gains()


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
    result = loop_margins(2 * math.sin(math.radians(15)), controller_z(1.0, 0.0), 1.5, 250e6)
    assert result.crossover_hz == pytest.approx(250e6 / 12, rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(45, abs=0.01)


def test_margin_and_bandwidth_without_load_delay_by_hand():
    # L = g / (z - 1): g = 2 sin 22.5 deg crosses at wT = 45 deg with 67.5 deg of margin
    result = loop_margins(2 * math.sin(math.radians(22.5)), controller_z(1.0, 0.0), 0.5, 250e6)
    assert result.crossover_hz == pytest.approx(250e6 / 8, rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(67.5, abs=0.01)
    # H = g / (z - 1 + g) with g = 1/2 is down 3 dB where cos wT = 3/4
    result = loop_margins(0.5, controller_z(1.0, 0.0), 0.5, 250e6)
    assert result.bandwidth_hz == pytest.approx(math.acos(0.75) / (2 * math.pi) * 250e6, rel=1e-4)


def test_backward_difference_on_a_step():
    pi = controller_z(0.625, 0.03125)
    response = lfilter(pi.numerator, pi.denominator, np.ones(12))
    assert response == pytest.approx(0.625 + 0.03125 * np.arange(1, 13))


def test_integer_filter_follows_backward_difference():
    params = load_params(EXAMPLE)
    loop = Loop(params, 11, 256, 256, 0.0)
    error = 16
    codes = [loop.filter(params["target_units"] + error) for _ in range(10)]
    pi = controller_z(params["kp"], params["ki"])
    expected = 256 + lfilter(pi.numerator, pi.denominator, np.full(10, error))
    assert codes == [math.floor(value + 0.5) for value in expected]
    loop = Loop(params, 11, 256, 256, 0.0)
    assert loop.filter(params["target_units"] - error) < 256


# controllers


def proportional(kp):
    return {"numerator": [kp], "denominator": [1.0]}


def test_controller_normalises_and_takes_the_pi_filter_by_default():
    controller = Controller((1.0, -0.5), (2.0, -2.0))
    assert controller.numerator == (0.5, -0.25) and controller.denominator == (1.0, -1.0)
    assert controller.pi is None
    params = load_params(EXAMPLE)
    assert controller_of(params) == controller_z(params["kp"], params["ki"])
    assert controller_of(validate({**params, "controller": proportional(0.5)})) == Controller((0.5,), (1.0,))


def test_pi_controller_keeps_the_figures_of_the_pi_formula():
    # the figures of tests/cases/model_*_fitted.json from C(z) = Kp + Ki z / (z - 1) written out
    expected = {
        "tt": ((58.8605, 15.2971), (59.3534, 10.6084), (56.9337, 21.3783)),
        "ss_hot": ((58.709, 15.8722), (59.3925, 10.937), (56.6099, 22.2845)),
        "ff_cold": ((58.7242, 15.8163), (59.3895, 10.9051), (56.6416, 22.1966)),
    }
    z = np.exp(2j * np.pi * np.geomspace(1e3, 1.2e8, 200) / 250e6)
    pi = controller_z(0.625, 0.03125)
    assert pi.response(z) == pytest.approx(0.625 + 0.03125 * z / (z - 1), rel=1e-10)
    for corner, figures in expected.items():
        cases = margin_cases(load_params(CASES / f"model_{corner}_fitted.json"))[:3]
        assert [(round(case.phase_margin_deg, 4), round(case.bandwidth_hz / 1e6, 4)) for case in cases] == list(figures)
    # the same PI given as coefficients gives the same margins
    params = load_params(FITTED[0])
    given = validate({**params, "controller": controller_z(params["kp"], params["ki"]).as_dict()})
    for ours, theirs in zip(margin_cases(params), margin_cases(given)):
        assert ours.phase_margin_deg == pytest.approx(theirs.phase_margin_deg, abs=1e-9)
        assert ours.bandwidth_hz == pytest.approx(theirs.bandwidth_hz, rel=1e-9)


def test_proportional_controller_margins_by_hand():
    # L = g kp / (z (z - 1)) at 1.5 cycles of delay: |L| = g kp / (2 sin(wT/2)), phase -90 - 1.5 wT
    gain = 2 * math.sin(math.radians(15))
    for controller in (Controller((0.5,), (1.0,)), Controller((1.0,), (2.0,))):
        result = loop_margins(2 * gain, controller, 1.5, 250e6)
        assert result.crossover_hz == pytest.approx(250e6 / 12, rel=1e-4)
        assert result.phase_margin_deg == pytest.approx(45, abs=0.01)
    # a quarter of that gain crosses where sin(wT/2) = sin(15 deg) / 4
    result = loop_margins(gain / 2, Controller((0.5,), (1.0,)), 1.5, 250e6)
    angle = 2 * math.asin(math.sin(math.radians(15)) / 4)
    assert result.crossover_hz == pytest.approx(angle / (2 * math.pi) * 250e6, rel=1e-4)
    assert result.phase_margin_deg == pytest.approx(90 - 1.5 * math.degrees(angle), abs=0.01)


@pytest.mark.parametrize(
    "table",
    [
        {"numerator": [0.5], "denominator": []},
        {"numerator": [], "denominator": [1.0]},
        {"numerator": [0.5], "denominator": [0.0, 1.0]},
        {"numerator": [0.0, 0.5], "denominator": [1.0]},
        {"numerator": [0.5], "denominator": [1.0, float("nan")]},
        {"numerator": ["0.5"], "denominator": [1.0]},
        {"numerator": [True], "denominator": [1.0]},
        {"numerator": 0.5, "denominator": [1.0]},
        {"numerator": [0.5]},
        {"numerator": [0.5], "denominator": [1.0], "gain": 2.0},
        [[0.5], [1.0]],
    ],
)
def test_garbled_controller_raises(table):
    params = json.loads(EXAMPLE.read_text())
    with pytest.raises(ParameterError, match="controller"):
        validate({**params, "controller": table})


def test_proportional_controller_settles_as_the_integer_filter():
    # kp = 1/2 given as coefficients takes the same codes as the PI filter's integer path with Ki = 0
    shifts = settle(linear_params(), 300e-12, 30, 16, 256, 256, baseline=False)
    given = settle(linear_params(controller=proportional(0.5)), 300e-12, 30, 16, 256, 256, baseline=False)
    assert np.array_equal(shifts.fine, given.fine)
    assert np.array_equal(shifts.phase_error_s, given.phase_error_s)


def test_proportional_controller_step_response_closed_form():
    # kp = 1/4 makes g = 1/8 in x[k+1] = x[k] - g x[k-1], whose roots are (1 +- sqrt(1/2)) / 2;
    # with x[1] = x[0] the response is x0 ((1 - r2) r1^k + (r1 - 1) r2^k) / (r1 - r2)
    params = linear_params(controller=proportional(0.25))
    fast, slow = (1 - math.sqrt(0.5)) / 2, (1 + math.sqrt(0.5)) / 2
    k = np.arange(20)
    for start in (300e-12, -300e-12):
        trace = settle(params, start, 20, 16, 256, 256, baseline=False)
        expected = start * ((1 - fast) * slow**k + (slow - 1) * fast**k) / (slow - fast)
        assert np.max(np.abs(trace.phase_error_s - expected)) < 10e-12
    # twice the gain is the double root of the PI filter's case, and differs from this one
    doubled = settle(linear_params(controller=proportional(0.5)), 300e-12, 20, 16, 256, 256, baseline=False)
    assert np.max(np.abs(doubled.phase_error_s - 300e-12 * ((1 - fast) * slow**k + (slow - 1) * fast**k)
                         / (slow - fast))) > 50e-12


def test_general_controller_tracks_the_integer_pi_filter():
    params = load_params(EXAMPLE)
    given = validate({**params, "controller": controller_z(params["kp"], params["ki"]).as_dict()})
    band, fine = lock_codes(params, 16)
    integer = settle(params, 200e-12, 60, band, round(fine), fine, baseline=False)
    general = settle(given, 200e-12, 60, band, round(fine), fine, baseline=False)
    # the integer filter floors the scaled error and rounds its shifts; nothing else differs
    assert np.max(np.abs(integer.fine - general.fine)) <= 2
    assert np.max(np.abs(integer.phase_error_s - general.phase_error_s)) < 5e-12


def test_general_controller_runs_unboosted_and_saturates():
    params = linear_params(controller=proportional(0.5))
    loop = Loop(params, 16, 256, 256, 0.0)
    with pytest.raises(ValueError, match="PI filter"):
        loop.filter(params["target_units"] + 8, kp_boost=1)
    assert loop.filter(params["target_units"] + 5000) == 511
    assert loop.filter(params["target_units"] - 5000) == 0
    # an integrator given as coefficients holds at the rail and leaves it at once
    integrator = Loop(linear_params(controller={"numerator": [0.5], "denominator": [1.0, -1.0]}), 16, 256, 256, 0.0)
    for _ in range(20):
        integrator.filter(params["target_units"] + 1000)
    assert integrator.filter(params["target_units"] - 2) == 510
    # a band move starts it again from mid-scale with its history cleared
    integrator.restart(256)
    assert integrator.hold() == 256
    assert integrator.filter(params["target_units"] + 4) == 258
    # the relock's raised gains leave it alone; the integer filter floors the scaled error (GAIN_SCALE 42)
    time_s, trace = relock_time(linear_params(controller=proportional(0.5)), np.random.default_rng(1), 1.0, 0.0, 0.01)
    unboosted_s, unboosted = relock_time(linear_params(), np.random.default_rng(1), 1.0, 0.0, 0.01, boost_cycles=0)
    boosted_s, boosted = relock_time(linear_params(), np.random.default_rng(1), 1.0, 0.0, 0.01)
    assert np.array_equal(trace["fine"][:14], unboosted["fine"][:14])
    assert np.max(np.abs(trace["fine"] - unboosted["fine"])) <= 2
    assert abs(time_s - unboosted_s) <= 2 * 4e-9 and boosted_s < unboosted_s - 5 * 4e-9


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


def test_margin_cases_take_each_ratio_at_its_own_gain():
    # K_TDC is 1024 units a period, so the loop gain at N is 1024 K_DCO T / N; band 16 at 4 GHz
    # gives 0.5 for N = 16, and the band that N = 14 locks in gets twice the DAC gain
    params = linear_params()
    steep_band, _ = lock_codes(params, 14)
    mid = params["band_freq_hz"][steep_band][1]
    slope = 2 * kdco_at(params, steep_band, 256)
    params["band_freq_hz"][steep_band] = [mid - 256 * slope, mid, mid + 255 * slope]
    cases = margin_cases(params, gain_scaling=False)
    assert [(case.ratio_n, case.gain_case) for case in cases] == [
        (n, name) for n in (14, 15, 16, 17) for name in ("nominal", "low", "high")
    ]
    assert len({case.label for case in cases}) == 12
    for case in cases:
        band, fine = lock_codes(params, case.ratio_n)
        assert (case.band, case.fine) == (band, fine)
        expected = 1024 * kdco_at(params, band, fine) * 4e-9 / case.ratio_n * case.gain_scale
        assert case.loop_gain == pytest.approx(expected, rel=1e-12)
        by_hand = loop_margins(expected, controller_z(params["kp"], params["ki"]), 1.5, 250e6)
        assert case.phase_margin_deg == pytest.approx(by_hand.phase_margin_deg, abs=1e-9)
        assert case.bandwidth_hz == pytest.approx(by_hand.bandwidth_hz, rel=1e-9)
    by_ratio = {(case.ratio_n, case.gain_case): case for case in cases}
    assert by_ratio[16, "nominal"].loop_gain == pytest.approx(0.5, rel=1e-12)
    assert by_ratio[16, "low"].loop_gain == pytest.approx(0.375, rel=1e-12)
    assert by_ratio[16, "high"].loop_gain == pytest.approx(0.625, rel=1e-12)
    assert by_ratio[14, "nominal"].loop_gain == pytest.approx(2 * 0.5 * 16 / 14 * 3.5 / 4, rel=0.02)
    for n in (14, 15, 16, 17):
        low, nominal, high = (by_ratio[n, name].bandwidth_hz for name in ("low", "nominal", "high"))
        assert low < nominal < high
    assert "-25%" in by_ratio[15, "low"].label and "+25%" in by_ratio[15, "high"].label


def test_design_loop_gain_crosses_at_the_design_point():
    params = load_params(EXAMPLE)
    gain = design_loop_gain(params)
    t = 4e-9
    # L(s) with K_TDC K_DCO / N = gain / T
    magnitude = abs(open_loop_s(gain / t, 1.0, 1, params["kp"], params["ki"], t, 0, 2j * math.pi * 8.5e6))
    assert magnitude == pytest.approx(1, rel=1e-9)


# gain scaling


def test_gain_target_reset_is_the_design_point():
    # D spans 256 LSB, so the target is 256 times the design point's loop gain
    for path in [EXAMPLE, *FITTED]:
        params = load_params(path)
        assert gain_target(params) == round(256 * design_loop_gain(params)) == reset_registers()["gain_target"]


def test_expected_gain_reading_of_a_linear_band():
    # band 16 runs at 3.75 and 4.25 GHz at FINE 128 and 384, and K_TDC is 1024 units a period
    params = linear_params()
    reading = expected_gain_reading(params, 16)
    assert reading == pytest.approx(1024 / 4e-9 * 16 * (1 / 3.75e9 - 1 / 4.25e9), rel=1e-12)
    assert reading == pytest.approx(256 * 0.5 * 16 / 15.9375, rel=1e-12)
    # twice the DAC gain about FINE 0 puts FINE 128 and 384 at 4 and 5 GHz
    doubled = scaled_bands(params, dac_gain_scale=2)
    assert expected_gain_reading(params, 16, plant=doubled) == pytest.approx(1024 * 4e9 * (1 / 4e9 - 1 / 5e9), rel=1e-12)
    assert expected_gain_reading(params, 16, n=17) == pytest.approx(reading * 17 / 16, rel=1e-12)


def test_gain_scale_code_rounds_and_clamps():
    assert gain_scale_code(85, 85) == 64
    assert gain_scale_code(170, 85) == 32
    assert gain_scale_code(42.5, 85) == 128
    assert gain_scale_code(86, 85) == 63
    # 64 x 33 / 128 is 16.5, rounded half up
    assert gain_scale_code(128, 33) == 17
    assert gain_scale_code(1, 85) == 255
    assert gain_scale_code(1000, 85) == 16
    assert gain_scale_code(85) == 64
    for garbled in (0, -40, float("nan"), float("inf"), True):
        with pytest.raises(ValueError):
            gain_scale_code(garbled, 85)


def test_scaled_loop_gain_of_a_linear_band():
    params = linear_params()
    scaled = scaled_loop_gain(params, 16)
    code = math.floor(64 * 85 / expected_gain_reading(params, 16) + 0.5)
    assert (scaled["band"], scaled["gain_scale"]) == (16, code) == (16, 42)
    assert scaled["unscaled"] == pytest.approx(0.5, rel=1e-9)
    assert scaled["loop_gain"] == pytest.approx(0.5 * 42 / 64, rel=1e-9)
    # the scaling takes the DAC's gain out of the loop gain, in both directions
    for factor in (0.7, 1.4):
        other = scaled_loop_gain(scaled_bands(params, dac_gain_scale=factor), 16)
        assert other["unscaled"] / 0.5 == pytest.approx(factor, rel=0.1)
        assert other["loop_gain"] == pytest.approx(85 / 256, rel=0.03)


def test_scaled_margin_cases_about_the_scaled_gain():
    params = load_params(EXAMPLE)
    cases = margin_cases(params)
    assert [(case.ratio_n, case.gain_case) for case in cases] == [
        (n, name) for n in (14, 15, 16, 17) for name in ("nominal", "low", "high")
    ]
    for case in cases:
        scaled = scaled_loop_gain(params, case.ratio_n)
        assert case.loop_gain == pytest.approx(scaled["loop_gain"] * case.gain_scale, rel=1e-12)
        by_hand = loop_margins(case.loop_gain, controller_z(params["kp"], params["ki"]), 1.5, 250e6)
        assert case.bandwidth_hz == pytest.approx(by_hand.bandwidth_hz, rel=1e-9)


@pytest.mark.parametrize("path", [EXAMPLE, *FITTED], ids=lambda path: path.stem)
def test_loop_rows_hold_at_every_corner_with_gain_scaling(path):
    params = load_params(path)
    cases = margin_cases(params)
    assert len(cases) == 12
    for case in cases:
        assert case.phase_margin_deg >= 50, case.label
        assert 10e6 <= case.bandwidth_hz <= 25e6, case.label
        if case.gain_case == "nominal":
            assert case.loop_gain == pytest.approx(85 / 256, rel=0.06)


def test_fixed_gains_miss_the_bandwidth_at_the_fast_and_slow_corners():
    fast, slow = (load_params(CASES / f"model_{corner}_fitted.json") for corner in ("ff_cold", "ss_hot"))
    assert max(case.bandwidth_hz for case in margin_cases(fast, gain_scaling=False)) > 25e6
    assert min(case.bandwidth_hz for case in margin_cases(slow, gain_scaling=False)) < 10e6


def test_example_holds_the_loop_rows_for_every_ratio():
    cases = margin_cases(load_params(EXAMPLE), gain_scaling=False)
    assert len(cases) == 12
    assert all(case.holds() for case in cases)
    assert min(case.phase_margin_deg for case in cases) > 55


def test_earlier_gains_miss_the_bandwidth_floor_at_low_gain():
    params = dict(load_params(EXAMPLE), kp=0.5625, ki=2.0**-6 + 2.0**-7)
    for case in margin_cases(params, gain_scaling=False):
        if case.gain_case == "low":
            assert 8.5e6 < case.bandwidth_hz < 10e6
            assert not case.holds()
        else:
            assert case.holds()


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


# inputs the bench drives; every other port of the sequencer is a plain net, inputs held low
SEQUENCER_DRIVEN = {
    "ref_clk": "1'b0",
    "rst_n": "1'b0",
    "run_request": "1'b0",
    "manual": "1'b1",
    "gain_valid": "1'b1",
    "gain_settled": "1'b1",
    "release_delay": "4'd2",
}
SEQUENCER_PORT = re.compile(r"\b(input|output)\s+logic\s*(signed\s*)?(\[[^\]]+\])?\s*(\w+)")

SEQUENCER_BENCH = """`timescale 1ns/1ps
module sequencer_edges;
{nets}
  integer edge_count = 0;
  integer release_edge = -1;
  integer first_window = -1;
  integer baseline = -1;
  integer acting = -1;

  sequencer dut (.*);

  always #2 ref_clk = ~ref_clk;

  // values before this edge's update; a strobe acts on the window of the edge before
  always @(posedge ref_clk) begin
    if (div_run && release_edge < 0) release_edge = edge_count - 1;
    if (tdc_en && first_window < 0) first_window = edge_count;
    if (take && !running && baseline < 0) baseline = edge_count - 1;
    if (update && acting < 0) acting = edge_count - 1;
    edge_count = edge_count + 1;
  end

  initial begin
    #5 rst_n = 1'b1;
    #4 run_request = 1'b1;
    #160 $display("edges %0d %0d %0d %0d", release_edge, first_window, baseline, acting);
    $finish;
  end
endmodule
"""


def sequencer_bench(source):
    """The edge-counting bench with a net for every port of the sequencer in SOURCE."""
    header = source[source.index("module sequencer"):source.index(");")]
    nets = []
    for direction, signed, width, name in SEQUENCER_PORT.findall(header):
        value = SEQUENCER_DRIVEN.get(name, "'0" if direction == "input" else None)
        nets.append(f"  logic {signed}{width} {name}" + (f" = {value};" if value else ";"))
    assert {"div_run", "tdc_en", "take", "update", "running"} <= {net.split()[-1].rstrip(";") for net in nets}
    return SEQUENCER_BENCH.format(nets="\n".join(nets))


def test_acting_edge_follows_the_sequencer(tmp_path):
    root = Path(__file__).resolve().parent.parent
    source = root / "rtl" / "sequencer.sv"
    bench = tmp_path / "sequencer_edges.sv"
    bench.write_text(sequencer_bench(source.read_text()))
    image = tmp_path / "sequencer_edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "sequencer_edges", str(source), str(bench)],
                   check=True, timeout=60)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60).stdout
    release, first_window, baseline, acting = (int(word) for word in re.search(r"edges (.*)", output).group(1).split())
    assert release >= 0 and first_window == baseline == acting - 1
    assert acting - release == ACTING_EDGE_AFTER_RELEASE


def logic_run(params, error_s, cycles, band, fine):
    """A run as measured from its first DIV edge, which pairs with the release edge."""
    drift = params["ratio_n"] / band_frequency(params, band, fine) - 4e-9
    before = error_s - drift * np.arange(ACTING_EDGE_AFTER_RELEASE, 0, -1)
    trace = settle(params, error_s, cycles - ACTING_EDGE_AFTER_RELEASE, band, fine, fine, baseline=False)
    return np.r_[before, trace.phase_error_s]


def test_aligned_response_of_the_same_loop():
    params = load_params(EXAMPLE)
    band, fine = lock_codes(params, 16)
    measured = logic_run(params, 200e-12, 60, band, round(fine))
    aligned = aligned_response(params, measured, band, round(fine), START)
    assert aligned.start == START
    assert aligned.measured_s.size == aligned.model_s.size == 60 - START
    assert aligned.model_s[0] == measured[START]
    assert aligned.model_error_pct == 0
    assert aligned.fine[0] != round(fine)


def test_aligned_response_of_a_scaled_response():
    params = load_params(EXAMPLE)
    band, fine = lock_codes(params, 16)
    measured = logic_run(params, 200e-12, 60, band, round(fine))
    measured[START + 1:] *= 1.5
    # rms(m - 1.5 m) / rms(1.5 m)
    assert aligned_response(params, measured, band, round(fine), START).model_error_pct == pytest.approx(100 / 3)


def test_aligned_response_of_a_run_one_cycle_off():
    params = load_params(EXAMPLE)
    band, fine = lock_codes(params, 16)
    measured = logic_run(params, 200e-12, 60, band, round(fine))
    late = np.r_[measured[0], measured[:-1]]
    early = np.r_[measured[1:], measured[-1]]
    for shifted in (late, early):
        assert aligned_response(params, shifted, band, round(fine), START).model_error_pct > 20


def test_aligned_response_bad_input():
    params = load_params(EXAMPLE)
    band, fine = lock_codes(params, 16)
    measured = logic_run(params, 200e-12, 60, band, round(fine))
    with pytest.raises(ValueError, match="needed"):
        aligned_response(params, measured[: START + 40], band, round(fine), START)
    aligned_response(params, measured[: START + 41], band, round(fine), START)
    broken = measured.copy()
    broken[20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        aligned_response(params, broken, band, round(fine), START)
    for start in (-1, 2.5, True):
        with pytest.raises(ValueError, match="start"):
            aligned_response(params, measured, band, round(fine), start)


def settle_case(corner):
    case = json.loads((CASES / f"model_settle_{corner}.json").read_text())
    params = validate(case["params"], whole_table=False)
    return params, np.array(case["settle_phase_error_s"]), case


def test_agreement_with_the_settling_run_at_tt():
    params, measured, case = settle_case("tt")
    aligned = aligned_response(params, measured, 0, case["fine_preset"], 0)
    assert aligned.model_error_pct < 20
    # without the TDC's window offset the model reads what the loop bench printed
    plain = validate({key: value for key, value in case["params"].items() if key != "tdc_offset_s"}, whole_table=False)
    before = aligned_response(plain, measured, 0, case["fine_preset"], 0).model_error_pct
    assert before == pytest.approx(case["recorded_model_error_pct"], rel=1e-9)
    assert before > 30
    # the settling run's logic had no gain scaling; a scale of 64 is the same loop
    assert aligned_response(params, measured, 0, case["fine_preset"], 0, gain_scale=64).model_error_pct == aligned.model_error_pct
    assert aligned_response(params, measured, 0, case["fine_preset"], 0, gain_scale=96).model_error_pct > 20


@pytest.mark.xfail(strict=True, reason="listed miss: the ss_hot settling run's TDC fails its shaping row (443.6 stages)")
def test_agreement_with_the_settling_run_at_ss_hot():
    params, measured, case = settle_case("ss_hot")
    assert aligned_response(params, measured, 0, case["fine_preset"], 0).model_error_pct < 20


def test_first_acting_edge():
    ref = 1e-9 + 4e-9 * np.arange(12)
    target = 94e-12
    release = ref[2] + 40e-12
    # a divider whose first edge follows the release edge, and one a reference period later
    assert first_acting_edge(ref, ref[2:] + target + 200e-12, release, target) == 2
    assert first_acting_edge(ref, ref[3:] + target - 150e-12, release, target) == 1
    with pytest.raises(ValueError):
        first_acting_edge(ref, ref[2:] + target, ref[0] - 1e-9, target)
    with pytest.raises(ValueError, match="ends"):
        first_acting_edge(ref[:4], ref[2:4] + target, release, target)
    with pytest.raises(ValueError, match="pairs"):
        first_acting_edge(ref, ref[2:4] + target, release, target)
    with pytest.raises(ValueError):
        first_acting_edge(ref[::-1], ref[2:] + target, release, target)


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


def test_period_reading_known_answers():
    # band 16 is exactly 4 GHz at FINE 256 and 3.75 GHz at 128: N T_DCO - T of 0 and 0.2667 ns,
    # 68.3 units; a stage is 4 units, so one reading is within a stage of the answer
    params = linear_params()
    rng = np.random.default_rng(5)
    for fine, expected in ((256, 0.0), (128, 1024 / 4e-9 * (16 / 3.75e9 - 4e-9)), (384, 1024 / 4e-9 * (16 / 4.25e9 - 4e-9))):
        readings = [period_reading(params, params, 16, fine, rng) for _ in range(400)]
        assert max(abs(reading - expected) for reading in readings) <= 8
        assert np.mean(readings) == pytest.approx(expected, abs=1)
    slow = period_reading(params, params, 20, 256, rng)
    fast = period_reading(params, params, 12, 256, rng)
    assert slow > 0 > fast


def test_measured_gain_follows_the_dac():
    params = linear_params()
    expected = expected_gain_reading(params, 16)
    rng = np.random.default_rng(7)
    readings = [measure_gain(params, params, 16, rng) for _ in range(100)]
    assert np.mean(readings) == pytest.approx(expected, rel=0.01)
    assert max(abs(reading - expected) for reading in readings) < 8
    low = scaled_bands(params, dac_gain_scale=0.5)
    assert measure_gain(params, low, 16, rng) == pytest.approx(expected_gain_reading(params, 16, plant=low), abs=8)


def test_window_offset_shortens_every_reading():
    params = linear_params(tdc_offset_s=-2 * LSB)
    trace = settle(params, 1e-12, 3, 16, 256, 256, baseline=False)
    assert trace.e[0] == 16
    assert linear_params()["tdc_offset_s"] == 0.0


def test_gain_scale_multiplies_the_error():
    params = load_params(EXAMPLE)
    steps = {}
    for scale in (32, 64, 128):
        loop = Loop(params, 11, 256, 256, 0.0, gain_scale=scale)
        steps[scale] = loop.filter(params["target_units"] + 16) - 256
    # Kp 0.625 and Ki 0.03125 on 8, 16 and 32 units
    assert steps == {32: 5, 64: 11, 128: 21}
    loop = Loop(params, 11, 256, 256, 0.0, gain_scale=32)
    # (-3 x 32) >> 6 floors to -2
    assert loop.filter(params["target_units"] - 3) == 256 + math.floor(-2 * 0.65625 + 0.5)


class RailedLoop:
    def __init__(self, band):
        self.band = band
        self.integrator = 0
        self.band_moves = 0

    def restart(self, fine):
        self.integrator = fine << 10


def test_rail_moves_to_the_neighbouring_band():
    for code, band, expected in ((511, 10, 9), (0, 10, 11), (511, 0, 0), (0, 31, 31)):
        loop = RailedLoop(band)
        railed = 0
        for _ in range(RAIL_CYCLES - 1):
            railed = watch_rail(loop, code, railed)
        assert loop.band == band
        railed = watch_rail(loop, code, railed)
        assert (loop.band, railed) == (expected, 0)
        assert loop.integrator == (256 << 10 if expected != band else 0)
    loop = RailedLoop(10)
    railed = 0
    for cycle in range(2 * RAIL_CYCLES):
        railed = watch_rail(loop, 511 if cycle % RAIL_CYCLES else 300, railed)
    assert loop.band == 10
    # the neighbouring band is tried once
    loop = RailedLoop(10)
    railed = 0
    for _ in range(2 * RAIL_CYCLES):
        railed = watch_rail(loop, 0, railed)
    assert (loop.band, loop.band_moves) == (11, 1)


def test_tdc_offset_is_checked():
    for offset in (1e-9, "-10e-12", float("nan")):
        with pytest.raises(ParameterError, match="tdc_offset_s"):
            linear_params(tdc_offset_s=offset)


def test_relock_waits_out_a_slow_wake():
    wait = reset_registers()["wake_wait"] * 4e-9
    times = {}
    for wake_s in (0.0, 1.5e-9, wait / 2, 2 * wait, 6 * wait):
        params = linear_params(ki=0.03125, wake_s=wake_s)
        # a ring still rising at the release offsets a drift up and adds to a drift down, so both are run
        times[wake_s] = max(relock_time(params, np.random.default_rng(1), 1.0, 0.0, drift)[0] for drift in (0.01, -0.01))
    # a ring settled within the wait leaves the relock as it was
    assert times[1.5e-9] == times[0.0] == times[wait / 2] < 250e-9
    # one still rising at the release costs cycles, and a far slower one misses the limit
    assert times[2 * wait] > times[0.0]
    assert times[6 * wait] > 250e-9


def test_cold_lock_sequence_and_gain_scale():
    params = linear_params(ki=0.03125)
    time_s, trace = cold_lock_time(params, np.random.default_rng(2))
    registers = reset_registers()
    start = registers["bias_wait"] + TRIM_WINDOWS * TRIM_CYCLES + search_cycles() + LAUNCH_CYCLES
    assert search_cycles() == 21 * 7 + 7
    assert trace.start_s == pytest.approx(start * 4e-9)
    assert trace.band == 16
    assert abs(trace.gain_reading - expected_gain_reading(params, 16)) < 8
    assert trace.gain_scale == gain_scale_code(trace.gain_reading)
    assert trace.start_s < time_s < 3e-6
    # a DAC at a tenth of its gain reads D4 under GAIN_TARGET and fails the calibration
    broken = scaled_bands(params, dac_gain_scale=0.1)
    time_s, trace = cold_lock_time(params, np.random.default_rng(2), plant=broken)
    assert time_s == math.inf and trace.gain_reading * 4 < registers["gain_target"]


def test_relock_starts_after_the_wake_wait_and_scales_its_gain():
    params = linear_params(ki=0.03125)
    registers = reset_registers()
    time_s, trace = relock_time(params, np.random.default_rng(1), 1.0, 0.0, 0.01)
    cycles = time_s / 4e-9
    assert cycles == pytest.approx(round(cycles)) and cycles >= registers["wake_wait"] + WAKE_RELEASE_CYCLES + 8
    scales = [relock_time(params, np.random.default_rng(1), case, 0.0, 0.01)[1]["gain_scale"] for case in (0.75, 1.25)]
    nominal = trace["gain_scale"]
    assert scales[0] == pytest.approx(0.75 * nominal, abs=1) and scales[1] == pytest.approx(1.25 * nominal, abs=1)
    assert trace["band_moves"] == 0


@pytest.mark.parametrize("path", FITTED, ids=lambda path: path.stem)
def test_sequences_meet_their_rows_at_every_corner(path):
    params = load_params(path)
    worst = relock_worst(params)
    assert worst["time_s"] <= 250e-9 and worst["band_moves"] == 0
    assert max(cold_lock_time(params, np.random.default_rng(seed))[0] for seed in range(1, 9)) <= 3e-6


def test_relock_of_each_ratio_starts_from_its_own_lock_codes():
    params = load_params(FITTED[0])
    for n in (14, 15, 16, 17):
        band, fine = lock_codes(params, n)
        _, trace = relock_time(params, np.random.default_rng(1), 1.0, 0.0, 0.01, n=n)
        assert (trace["ratio_n"], trace["band"], trace["hold"]) == (n, band, pytest.approx(fine))
        own = relock_trials(params, n, trials=0, lock_code_trials=6)
        assert [case["band"] for case in own] == [band] * 6
        assert {case["direction"] for case in own} == {"lock codes"}
        stepped = relock_trials(params, n, trials=4, lock_code_trials=0)
        # the DAC 20 % low moves the band step one or two bands faster
        assert all(0 <= band - case["band"] <= 2 for case in stepped)
    assert len({lock_codes(params, n)[0] for n in (14, 15, 16, 17)}) == 4


def test_relock_cases_for_every_ratio_and_gain_case():
    params = load_params(FITTED[0])
    cases = relock_cases(params)
    assert [(case["ratio_n"], case["gain_case"]) for case in cases] == [
        (n, name) for n in (14, 15, 16, 17) for name in ("nominal", "low", "high")]
    assert [case["gain_scale"] for case in cases[:3]] == [1.0, 0.75, 1.25]
    for n in (14, 15, 16, 17):
        worst = relock_worst(params, n=n)
        assert max(case["time_s"] for case in cases if case["ratio_n"] == n) == worst["time_s"]
    # N = 16 keeps the figure of the 200 trials about a band step alone
    assert relock_worst(params)["time_s"] == relock_worst(params, lock_code_trials=0)["time_s"] == pytest.approx(204e-9)


def test_relock_with_the_dac_short_of_range_reaches_the_rail():
    # the relock case before gain scaling: the -25% loop gain taken from the DAC, 0.6 of nominal at ss_hot
    params = load_params(CASES / "model_ss_hot_fitted.json")
    time_s, trace = relock_time(params, np.random.default_rng(2), 1.0, 0.6e-9, -0.01, 0.6, "up")
    assert time_s > 250e-9
    assert np.count_nonzero(trace["fine"] == 511) > 30


def test_sequences_reject_a_garbled_case():
    params = linear_params()
    with pytest.raises(IndexError):
        expected_gain_reading(params, 32)
    with pytest.raises(IndexError):
        period_reading(params, params, 32, 256, np.random.default_rng(1))
    with pytest.raises(ValueError, match="direction"):
        relock_time(params, np.random.default_rng(1), 1.0, 0.0, 0.01, 0.8, "sideways")


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(EXAMPLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = lines[: lines.index("cases, in the order printed:")]
    names = [line.split(" = ")[0] for line in figures]
    assert names == ["model_phase_margin_deg", "model_bandwidth_mhz"] * 12 + ["model_cold_lock_us"] + [
        "model_relock_ns"] * 12 + ["band_search_margin_pct"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in figures)
    labels = lines[len(figures) + 1:]
    assert len(labels) == len(figures)
    assert labels[0] == "  model_phase_margin_deg: N = 14, nominal loop gain"
    assert labels[23] == "  model_bandwidth_mhz: N = 17, loop gain +25%"
    assert labels[25].startswith("  model_relock_ns: N = 14, nominal loop gain, worst trial at drift")
    assert labels[36].startswith("  model_relock_ns: N = 17, loop gain +25%, worst trial at drift")
    broken = tmp_path / "broken.json"
    broken.write_text("[]")
    assert main([str(broken)]) != 0
