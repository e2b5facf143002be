import json

import pytest

from benches import plots


def settle_results(offset_ps=None):
    results = {"corner": "tt", "run": "loop bench at tt, commit abc1234",
               "settle_phase_error_s": [200e-12, 50e-12, -31e-12], "model_phase_error_s": [200e-12, 40e-12, -30e-12],
               "settle_fine": [256, 270, 268], "figures": {}}
    if offset_ps is not None:
        results["figures"]["tdc_offset_ps"] = offset_ps
    return results


def test_errors_taken_from_the_held_skew():
    transistor, model = plots.held_skew_errors(settle_results(31.0))
    assert transistor == pytest.approx([231.0, 81.0, 0.0])
    assert model == pytest.approx([231.0, 71.0, 1.0])
    negative, _ = plots.held_skew_errors(settle_results(-31.0))
    assert negative[-1] == pytest.approx(-62.0)


def test_run_without_offset_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.held_skew_errors(settle_results())
    run = tmp_path / "loop"
    run.mkdir()
    (run / "results.json").write_text(json.dumps(settle_results()))
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    assert plots.main([str(tmp_path / "absent"), str(tmp_path / "out")]) == 1


def test_plot_written_under_the_out_folder(tmp_path):
    run = tmp_path / "loop"
    run.mkdir()
    (run / "results.json").write_text(json.dumps(settle_results(31.0)))
    assert plots.main([str(run), str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "lock_transient.png").stat().st_size > 1000
