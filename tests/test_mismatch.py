import numpy as np
import pytest

from benches import mismatch
from benches.common import SimulationError

VDD = 0.7


def test_corrective_code_keeps_a_tuned_seed():
    assert mismatch.corrective_code(14, 256, mismatch.TARGET_HZ) == (14, 256)


def test_corrective_code_known_fine_step():
    # 1 % fast at band 14, FINE 256: the model asks for 1 % less DAC current
    band, fine = mismatch.corrective_code(14, 256, 1.01 * mismatch.TARGET_HZ)
    expected = ((1 + mismatch.FINE_GAIN * 256) / 1.01 - 1) / mismatch.FINE_GAIN
    assert band == 14
    assert fine == round(expected)
    assert 225 <= fine <= 230


@pytest.mark.parametrize("ratio, direction", [(1.03, -1), (0.97, 1)])
def test_corrective_code_moves_fine_against_the_error(ratio, direction):
    _, fine = mismatch.corrective_code(14, 256, ratio * mismatch.TARGET_HZ)
    assert np.sign(fine - 256) == direction


@pytest.mark.parametrize("ratio, direction", [(1.20, 1), (0.80, -1)])
def test_corrective_code_changes_band_beyond_the_fine_range(ratio, direction):
    band, fine = mismatch.corrective_code(14, 256, ratio * mismatch.TARGET_HZ)
    assert np.sign(band - 14) == direction
    assert mismatch.FINE_LOW <= fine <= mismatch.FINE_HIGH
    scale = ratio * mismatch.TARGET_HZ * (1 + mismatch.BAND_STEP * 14) / (1 + mismatch.FINE_GAIN * 256)
    assert mismatch.model_frequency(scale, band, fine) == pytest.approx(mismatch.TARGET_HZ, rel=2e-4)


@pytest.mark.parametrize("measured", [0.0, -3.5e9, float("nan"), 100e9])
def test_corrective_code_rejects_a_bad_frequency(measured):
    with pytest.raises(SimulationError):
        mismatch.corrective_code(14, 256, measured)


def test_ph0_frequency_of_a_known_clock():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = VDD * (np.mod(time, 1 / 3.5e9) < 0.5 / 3.5e9)
    assert mismatch.ph0_frequency(time, wave, VDD / 2, 0.3e-9) == pytest.approx(3.5e9, rel=1e-3)
    with pytest.raises(SimulationError):
        mismatch.ph0_frequency(time, np.zeros_like(time), VDD / 2, 0.3e-9)


def test_read_phases_checks_columns(tmp_path):
    good = tmp_path / "good.dat"
    np.savetxt(good, np.column_stack([np.arange(4.0)] + [np.full(4, k) for k in range(8)]))
    time, waves = mismatch.read_phases(good)
    assert len(waves) == 8
    assert waves[7] == pytest.approx(np.full(4, 7.0))
    short = tmp_path / "short.dat"
    np.savetxt(short, np.column_stack([np.arange(4.0)] + [np.zeros(4)] * 7))
    with pytest.raises(SimulationError):
        mismatch.read_phases(short)
    with pytest.raises(SimulationError):
        mismatch.read_phases(tmp_path / "missing.dat")


def test_spacing_of_needs_enough_cycles():
    period = 1 / 3.5e9
    time = np.arange(0, 1.5e-9, 0.25e-12)
    waves = [VDD * (np.mod(time - k * period / 8, period) < period / 2) for k in range(8)]
    errors, measured = mismatch.spacing_of(time, waves, VDD / 2, 2, start=0.1e-9)
    assert measured == pytest.approx(period, rel=1e-3)
    assert errors == pytest.approx(np.zeros(8), abs=0.1e-12)
    with pytest.raises(SimulationError):
        mismatch.spacing_of(time, waves, VDD / 2, 6, start=0.1e-9)


def test_seed_body_fills_the_deck():
    body = mismatch.seed_body(17, 300, 1.5e-9, "3p")
    assert ".param band=17 fine=300" in body
    assert ".param stop=1.5e-09 maxstep=3p" in body
    assert body.splitlines()[-1] == f".include {mismatch.SEED_DECK}"
    deck = mismatch.SEED_DECK.read_text()
    for used in ("codebit(band, 4)", "thermbit(fine, 15)", "codebit(fine, 0)", "{stop}", "{maxstep}"):
        assert used in deck


@pytest.mark.parametrize("ratio", [1.0, 0.985, 1.019])
def test_tuning_miss_accepts_a_tuned_seed(ratio):
    assert mismatch.tuning_miss(ratio * mismatch.TARGET_HZ) is None


@pytest.mark.parametrize("frequency", [0.9329 * 3.5e9, 1.021 * 3.5e9, 1.75e9, 0.0, float("nan")])
def test_tuning_miss_rejects_the_rest(frequency):
    assert mismatch.tuning_miss(frequency)


def test_a_failed_seed_leaves_no_figure(monkeypatch, tmp_path):
    def fake_seed(corner, folder, seed, mismatch=1.0):
        if seed == 2:
            return None, [], "seed 2: tuned to 3.2648 GHz"
        return np.full(8, 1e-12 * seed), [], None

    monkeypatch.setattr(mismatch, "run_seed", fake_seed)
    result = mismatch.measure_spacing(None, tmp_path, seeds=(1, 2, 3), workers=1)
    assert result["failures"] == ["seed 2: tuned to 3.2648 GHz"]
    assert "figure" not in result
    result = mismatch.measure_spacing(None, tmp_path, seeds=(1, 3), workers=1)
    assert result["failures"] == []
    assert result["mean"] == pytest.approx(np.full(8, 2.0))
