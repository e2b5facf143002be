import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise
from benches.common import SimulationError
from benches.dco import MeasureError
from model import noise as phase_noise
from model.loop import Controller, controller_z
from model.params import load_params

PI = controller_z(0.625, 0.03125)

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12


def kicked_ring(isf, charge=0.5e-15, step_current=0.0, step_gain=0.0, period=PERIOD, start_phase=0.0):
    """Ring waveforms whose edges move by isf(phase) * charge at each kick, and speed up after the step."""
    PERIOD = period
    kicks = noise.kick_times(PERIOD)
    step_at, stop = noise.step_plan(kicks, PERIOD)
    time = np.arange(0, stop + 1e-12, 0.25e-12)
    delay = np.zeros_like(time)
    shift = 0.0
    phases, expected = [], []
    for kick in kicks:
        phase = ((kick - shift) / PERIOD) % 1.0
        moved = isf(phase) * charge
        phases.append(phase)
        expected.append(isf(phase))
        shift += moved
        delay[time >= kick + 0.1 * PERIOD] += moved
    cycles = (time - delay) / PERIOD + start_phase
    faster = np.clip(time - step_at - 0.1e-9, 0, None)
    cycles += faster * step_gain * step_current
    columns = {"vtop": np.full(time.size, 0.46), "starve_current": np.full(time.size, -0.8e-3)}
    for stage in range(4):
        angle = 2 * math.pi * cycles - stage * math.pi / 4
        columns[f"r{stage}p"] = 0.23 + 0.2 * np.sin(angle)
        columns[f"r{stage}n"] = 0.23 - 0.2 * np.sin(angle)
    return time, columns, kicks, step_at, np.array(phases), np.array(expected)


def known_isf(phase):
    return -1.2e3 * math.cos(2 * math.pi * phase) - 0.3e3


# kick run

def test_kick_response_recovers_the_isf_and_its_sign():
    time, columns, kicks, step_at, phases, expected = kicked_ring(known_isf)
    response = noise.kick_response(time, columns, kicks, 0.5e-15, PERIOD, step_at)
    assert response["period_s"] == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(response["phase"], phases, atol=2e-3)
    assert np.allclose(response["isf_s_per_c"], expected, atol=10)
    assert response["residual_s"] < 1e-15


def test_kick_response_scales_with_the_charge_given():
    time, columns, kicks, step_at, _, expected = kicked_ring(known_isf, charge=1e-15)
    halved = noise.kick_response(time, columns, kicks, 2e-15, PERIOD, step_at)
    assert np.allclose(halved["isf_s_per_c"], expected / 2, atol=10)


@pytest.mark.parametrize("ratio", noise.RATIOS)
def test_step_sensitivity_in_the_band_of_every_ratio(ratio):
    period = 1 / (ratio * noise.F_REF_HZ)
    for start in np.linspace(0, 1, 8, endpoint=False):
        time, columns, kicks, step_at, _, _ = kicked_ring(lambda phase: 0.0, step_current=20e-6, step_gain=3e12,
                                                          period=period, start_phase=start)
        base, sensitivity = noise.step_sensitivity(time, columns, kicks[0], step_at, 20e-6)
        assert base == pytest.approx(1 / period, rel=1e-5)
        assert sensitivity == pytest.approx(3e12, rel=2e-3)


def test_step_sensitivity_reads_the_frequency_change_per_ampere():
    gain = 3e12
    time, columns, kicks, step_at, _, _ = kicked_ring(lambda phase: 0.0, step_current=20e-6, step_gain=gain)
    base, sensitivity = noise.step_sensitivity(time, columns, kicks[0], step_at, 20e-6)
    assert base == pytest.approx(1 / PERIOD, rel=1e-5)
    assert sensitivity == pytest.approx(gain, rel=1e-3)


def test_cycle_voltages_sample_the_cycle_before_the_kicks():
    time, columns, kicks, step_at, _, _ = kicked_ring(known_isf)
    voltages = noise.cycle_voltages(time, columns, 0.0, PERIOD, [0.0, 0.25, 0.5], kicks[0])
    assert voltages["r0p"] == pytest.approx([0.23, 0.43, 0.23], abs=2e-3)
    assert voltages["r0n"] == pytest.approx([0.23, 0.03, 0.23], abs=2e-3)


def test_segment_phases_reject_garbled_input():
    times = np.arange(0, 2e-9, PERIOD / 8)
    types = np.arange(times.size) % 8
    with pytest.raises(MeasureError):
        noise.segment_phases(times, types[:-1], [0, 1e-9], [0.9e-9, 2e-9], PERIOD)
    with pytest.raises(MeasureError):
        noise.segment_phases(times, types, [0], [2e-9], PERIOD)
    with pytest.raises(MeasureError):
        noise.segment_phases(times, types, [0, 1.99e-9], [0.9e-9, 2e-9], PERIOD)


# noise decks

def test_read_raw_and_device_spectra_known_case():
    frequency, totals, flicker = noise.device_spectra(noise.read_raw(CASES / "noise_two_devices.txt"))
    assert frequency == pytest.approx([1e4, 1e9])
    assert sorted(totals) == ["n.xp1.xstage.n3", "r.xbias.r2"]
    assert totals["n.xp1.xstage.n3"] == pytest.approx([25e-24, 9e-24])
    assert flicker["n.xp1.xstage.n3"] == pytest.approx([16e-24, 1.6e-27])


def test_read_raw_rejects_missing_or_cut_files(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "none.raw")
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join((CASES / "noise_two_devices.txt").read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(SimulationError):
        noise.read_raw(cut)
    with pytest.raises(noise.NoiseError):
        noise.device_spectra({"frequency": np.ones(2), "inoise_spectrum": np.ones(2)})


def test_at_frequency_needs_the_exact_point():
    frequency = np.array([1e3, 1e4, 1e5])
    assert noise.at_frequency(frequency, np.array([1.0, 2.0, 3.0]), 1e4) == 2.0
    with pytest.raises(noise.NoiseError):
        noise.at_frequency(frequency, np.array([1.0, 2.0, 3.0]), 2e4)


def test_supply_white_is_the_largest_in_band_level():
    frequency = np.logspace(3, 9, 7)
    flick = 4e-16 / frequency
    white = np.array([3e-21, 3e-21, 3e-21, 2.5e-21, 2e-21, 2.2e-21, 6e-21])
    assert noise.supply_white(frequency, white + flick, flick) == pytest.approx(2.5e-21, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.supply_white(frequency[:-3], (white + flick)[:-3], flick[:-3])


def test_check_sparse_fails_on_another_solver():
    noise.check_sparse("Using SPARSE 1.3 as Direct Linear Solver", "points")
    with pytest.raises(SimulationError):
        noise.check_sparse("Using KLU as Direct Linear Solver", "points")


def test_edge_kappa_is_noise_over_twice_the_current_squared():
    assert noise.edge_kappa2(8e-24, 2e-5) == pytest.approx(1e-14)
    with pytest.raises(noise.NoiseError):
        noise.edge_kappa2(8e-24, 0.0)


# cycle averages

def test_cycle_mean_of_known_waveforms_in_any_order():
    phases = np.arange(24) / 24
    order = np.random.default_rng(1).permutation(24)
    assert noise.cycle_mean(phases[order], np.sin(2 * np.pi * phases[order]) ** 2) == pytest.approx(0.5)
    assert noise.cycle_mean(phases + 0.01, np.full(24, 3.0)) == pytest.approx(3.0)


def test_cycle_mean_rejects_garbled_samples():
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean([0.1, 0.5, 1.2], [1, 2, 3])
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean([0.1, 0.5], [1, 2])


def test_ring_timing_noise_white_and_flicker_per_device():
    phases = (np.arange(24) + 0.5) / 24
    first = phases < 0.5
    isf = np.where(first, 2e3, -2e3)
    white, flicker = noise.ring_timing_noise(phases, isf, np.full(24, 1e-22), {
        "n3": np.where(first, 4e-20, 0.0), "n4": np.where(first, 0.0, 4e-20)})
    assert white == pytest.approx(8 * 4e6 * 1e-22)
    # each device alone sees half the cycle; together they would cancel
    assert flicker == pytest.approx(8 * 2 * (0.5 * 2e3 * 2e-10) ** 2)


def test_power_law_known_slope_and_garbled():
    assert noise.power_law(3e-20, 3e-22, 1e4, 1e6) == pytest.approx((3e-16, 1.0))
    with pytest.raises(noise.NoiseError):
        noise.power_law(3e-22, 3e-20, 1e6, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.power_law(-1.0, 3e-22, 1e4, 1e6)


def test_lock_codes_from_params_or_fallback():
    params = load_params(CASES / "model_tt_fitted.json")
    assert noise.lock_codes_for("tt", params)[:2] == (11, 272)
    assert noise.lock_codes_for("tt", params, 14)[:2] == (16, 294)
    assert noise.lock_codes_for("tt", params, 17)[:2] == (9, 300)
    assert noise.lock_codes_for("nokit_corner")[:2] == noise.MIDDLE_CODES
    # another ratio's band needs a tuning table
    with pytest.raises(noise.NoiseError, match="N = 14"):
        noise.lock_codes_for("nokit_corner", None, 14)


def test_measure_refuses_a_ratio_that_is_not_an_output(tmp_path):
    with pytest.raises(noise.NoiseError, match="18"):
        noise.measure(None, tmp_path / "noise", ratio=18)
    assert not (tmp_path / "noise").exists()


# model

def noise_set(**changes):
    values = {
        "ratio_n": 16,
        "ring_white_rate_per_hz": 4e-16,
        "ring_flicker_rate_at_1hz": 1e-11,
        "ring_flicker_exponent": 1.0,
        "k_current_hz_per_a": 3.3e12,
        "gated_kappa2_s": 8e-16,
        "supply_noise": {
            "dac": {"white_a2_per_hz": 1e-22, "flicker_a2_at_1hz": 5e-22, "flicker_exponent": 1.0},
            "bias": {"white_a2_per_hz": 4e-21, "flicker_a2_at_1hz": 4e-16, "flicker_exponent": 1.0},
        },
    }
    values.update(changes)
    return values


def test_integrated_jitter_of_white_phase_noise():
    frequency = np.geomspace(1e4, 1e8, 4001)
    level = 1e-12
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * 4e9)
    assert phase_noise.integrated_jitter(frequency, np.full(frequency.size, level), 4e9) == pytest.approx(expected)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.integrated_jitter(frequency[::-1], np.full(frequency.size, level), 4e9)


def test_reference_through_a_wide_loop_comes_out_n_squared():
    frequency = phase_noise.offsets()
    closed, _ = phase_noise.loop_transfers(frequency, 250e9, 0.33, PI, 1.5)
    n = 16
    reference_dbc = phase_noise.dbc_per_hz(phase_noise.reference_time_noise(frequency, 250e6)
                                           * (2 * math.pi * 250e6) ** 2)
    output = (2 * math.pi * n * 250e6) ** 2 * phase_noise.reference_time_noise(frequency, 250e6) * np.abs(closed) ** 2
    assert reference_dbc[0] == pytest.approx(-130, abs=0.05)
    assert reference_dbc[-1] == pytest.approx(-150, abs=0.05)
    assert phase_noise.dbc_per_hz(output) - reference_dbc == pytest.approx(20 * math.log10(n), abs=0.05)


def test_loop_transfers_add_to_one_and_high_pass_the_dco():
    frequency = phase_noise.offsets()
    closed, error = phase_noise.loop_transfers(frequency, 250e6, 0.33, PI, 1.5)
    assert np.allclose(closed + error, 1)
    assert abs(error[0]) < 1e-3
    assert abs(closed[0]) == pytest.approx(1, abs=1e-3)


def test_ring_noise_is_high_passed_and_scales_as_its_level():
    params = load_params(CASES / "model_tt_fitted.json")
    base = phase_noise.jitter(params, noise_set(), PI, 0.33)
    doubled = phase_noise.jitter(params, noise_set(ring_white_rate_per_hz=8e-16, ring_flicker_rate_at_1hz=2e-11),
                                 PI, 0.33)
    assert doubled["ring"] == pytest.approx(math.sqrt(2) * base["ring"], rel=1e-9)
    assert doubled["tdc"] == pytest.approx(base["tdc"], rel=1e-12)
    free = phase_noise.ring_free_running(base["frequency_hz"], noise_set(), 4e9)
    assert base["phase_psd"]["ring"][0] < 1e-4 * free[0]
    assert base["phase_psd"]["ring"][-1] == pytest.approx(free[-1], rel=0.5)
    assert base["total"] ** 2 == pytest.approx(sum(base[source] ** 2 for source in phase_noise.SOURCES), rel=1e-9)


def test_tdc_quantisation_is_first_order_shaped():
    low, _ = phase_noise.tdc_time_noise(np.array([1e4, 1e5]), 10e-12, 0.0, 1e-10, 250e6)
    assert low[1] / low[0] == pytest.approx(100, rel=1e-3)


def test_dac_quantisation_holds_its_variance():
    frequency = np.linspace(0, 200 * 250e6, 400001)
    total = np.trapezoid(phase_noise.dac_quantisation(frequency, 1.2e6, 250e6), frequency)
    assert total == pytest.approx(1.2e6 ** 2 / 12, rel=0.01)


@pytest.mark.parametrize("change", [
    {"ring_white_rate_per_hz": "4e-16"},
    {"ring_flicker_rate_at_1hz": -1e-11},
    {"ring_flicker_exponent": 5.0},
    {"k_current_hz_per_a": 0.0},
    {"gated_kappa2_s": float("nan")},
    {"supply_noise": {"dac": {"white_a2_per_hz": 1e-22, "flicker_a2_at_1hz": 0, "flicker_exponent": 1}}},
])
def test_garbled_noise_set_raises(change):
    params = load_params(CASES / "model_tt_fitted.json")
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.jitter(params, noise_set(**change), PI, 0.33)


def test_missing_noise_key_raises():
    params = load_params(CASES / "model_tt_fitted.json")
    values = noise_set()
    del values["gated_kappa2_s"]
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.jitter(params, values, PI, 0.33)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.jitter(params, json.loads("[]"), PI, 0.33)


def test_worst_case_in_either_order():
    from benches.noise_plot import worst_case

    low = phase_noise.JitterCase(16, "low", {"total": 3.1})
    high = phase_noise.JitterCase(17, "high", {"total": 4.2})
    assert worst_case([low, high]) is high
    assert worst_case([high, low]) is high
    with pytest.raises(phase_noise.NoiseError):
        worst_case([])


def test_proportional_loop_transfer_by_hand():
    # L = g / (z (z - 1)) at 1.5 cycles of delay, so H = g / (z^2 - z + g)
    frequency = np.geomspace(1e4, 1.2e8, 50)
    z = np.exp(2j * math.pi * frequency / 250e6)
    for controller in (Controller((0.5,), (1.0,)), controller_z(0.5, 0.0)):
        closed, error = phase_noise.loop_transfers(frequency, 250e6, 0.4, controller, 1.5)
        assert closed == pytest.approx(0.2 / (z**2 - z + 0.2), rel=1e-9)
        assert error == pytest.approx((z**2 - z) / (z**2 - z + 0.2), rel=1e-9)


def test_jitter_cases_for_every_ratio_and_gain_case():
    params = load_params(CASES / "model_tt_fitted.json")
    cases = phase_noise.jitter_cases(params, noise_set())
    assert [(case.ratio_n, case.gain_case) for case in cases] == [
        (n, name) for n in (14, 15, 16, 17) for name in ("nominal", "low", "high")]
    assert all(case.result["total"] > 0 for case in cases)
    # N = 16, the band measured, keeps the figures of the PI formula written out
    expected = {"nominal": 4.816872466321405, "low": 5.332703188773239, "high": 4.518398628117778}
    for case in cases[6:9]:
        assert case.result["total"] == pytest.approx(expected[case.gain_case], rel=1e-9)
    assert cases[6].result["dac"] == pytest.approx(4.47498484161219, rel=1e-9)
    # each ratio takes its own loop gain, K_DCO and carrier
    assert len({round(case.result["total"], 6) for case in cases if case.gain_case == "nominal"}) == 4


def test_noise_measured_at_one_ratio_is_scaled_to_another():
    checked = phase_noise.validate(noise_set())
    scaled = phase_noise.scaled_noise(checked, 14)
    assert scaled["k_current_hz_per_a"] == pytest.approx(3.3e12 * 14 / 16)
    assert scaled["ratio_n"] == 14
    for key in ("ring_white_rate_per_hz", "ring_flicker_rate_at_1hz", "gated_kappa2_s", "supply_noise"):
        assert scaled[key] == checked[key]
    # the same set measured at N = 14 and scaled to 16 is the set measured at 16
    params = load_params(CASES / "model_tt_fitted.json")
    at_16 = phase_noise.jitter(params, noise_set(), PI, 0.33, 16)
    from_14 = phase_noise.jitter(params, noise_set(ratio_n=14, k_current_hz_per_a=3.3e12 * 14 / 16), PI, 0.33, 16)
    assert from_14["total"] == pytest.approx(at_16["total"], rel=1e-12)
    # a current noise moves the frequency by the same fraction in every band, so at the same loop gain
    # the bias's term in time is the same
    at_14 = phase_noise.jitter(params, noise_set(), PI, 0.33, 14)
    assert at_14["parts"]["bias_current"] == pytest.approx(at_16["parts"]["bias_current"], rel=1e-9)


@pytest.mark.parametrize("ratio", [None, 18, 16.5, True, "16"])
def test_noise_set_without_its_ratio_raises(ratio):
    values = noise_set(ratio_n=ratio)
    if ratio is None:
        del values["ratio_n"]
    with pytest.raises(phase_noise.NoiseError, match="ratio_n"):
        phase_noise.validate(values)
