import re

import numpy as np
import pytest

from benches import divider
from benches.common import SimulationError

VDD = 0.7
SWING = 0.45
LATENCY_S = 30e-12


def clock_wave(time, period, swing=SWING):
    """r0p and r0n as the deck's pulse sources make them."""
    edge = divider.EDGE_FRACTION * period
    phase = np.mod(time, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    r0p = swing * np.where(phase < period / 2, rising, 1 - falling)
    return r0p, swing - r0p


def div_edges(segments, period, stop, wrong=None):
    """DIV rising edges of a divider whose every period counts the ratio in force at its start.

    WRONG = (segment, period within it, count) gives one period another count."""
    crossings = (np.arange(int(stop / period) + 2) + divider.EDGE_FRACTION / 2) * period
    starts = [segment.start_s for segment in segments]
    index = int(np.searchsorted(crossings, starts[0])) + 3
    edges = []
    while index < crossings.size:
        edges.append(crossings[index] + LATENCY_S)
        index += segments[int(np.searchsorted(starts, crossings[index], side="right")) - 1].ratio
    edges = np.array(edges)
    if wrong is not None:
        segment, slot, count = wrong
        ends = edges[1:]
        inside = np.nonzero((ends >= starts[segment]) & (ends < (starts + [np.inf])[segment + 1]))[0]
        k = inside[slot] + 1
        edges[k:] += (count - segments[segment].ratio) * period
    return edges[edges < stop - period]


def div_wave(time, edges, high_s):
    """DIV high for HIGH_S after each rising edge, with 10 ps edges."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * np.clip((edge + high_s - time) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def run_columns(frequency, ratios, wrong=None, dead=False):
    segments, params = divider.plan(frequency, SWING, ratios)
    period, stop = params["period"], params["stop"]
    time = np.arange(0, stop, period / 40)
    r0p, r0n = clock_wave(time, period)
    edges = np.zeros(0) if dead else div_edges(segments, period, stop, wrong)
    return time, {"v(r0p)": r0p, "v(r0n)": r0n, "v(div)": div_wave(time, edges, 7 * period)}, segments


def write_wrdata(path, time, waves, names=divider.WAVES):
    header = "time " + " ".join(names)
    rows = np.column_stack([time] + [waves[name] for name in divider.WAVES])
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def result_of(frequency, ratios, **options):
    time, waves, segments = run_columns(frequency, ratios, **options)
    result = divider.measure(time, waves, VDD, segments)
    result["frequency_ghz"] = frequency / 1e9
    return result


# edge finding

def test_edges_of_a_sine():
    time = np.linspace(0.1, 5.0, 4901)
    wave = np.sin(2 * np.pi * time)
    rising = divider.edges(time, wave, 0.0)
    falling = divider.edges(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([1.0, 2.0, 3.0, 4.0], abs=1e-9)
    assert falling == pytest.approx([0.5, 1.5, 2.5, 3.5, 4.5], abs=1e-9)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.2, 1.0, 1.0])
    assert divider.edges(time, wave, 0.6) == pytest.approx([1.5])
    assert divider.edges(time, wave, 0.6, rising=False).size == 0


@pytest.mark.parametrize(
    "time, wave",
    [
        (np.arange(5.0), np.arange(4.0)),
        (np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4)),
        (np.array([0.0, 1.0, np.nan]), np.zeros(3)),
        (np.array([0.0]), np.array([1.0])),
        (np.zeros((2, 3)), np.zeros((2, 3))),
    ],
)
def test_edges_reject_garbled_waves(time, wave):
    with pytest.raises(ValueError):
        divider.edges(time, wave, 0.5)


def test_counts_of_a_clean_divide_by_16():
    clk = 250e-12 * np.arange(200)
    div = clk[3 + 16 * np.arange(9)] + 30e-12
    assert list(divider.clock_counts(clk, div)) == [16] * 8


@pytest.mark.parametrize(
    "clk_edges, div_edges",
    [
        (np.array([]), np.array([1e-9, 2e-9])),
        (250e-12 * np.arange(100)[::-1], np.array([1e-9, 2e-9])),
        (250e-12 * np.arange(100), np.array([2e-9, 1e-9])),
        (250e-12 * np.arange(10), np.array([1e-9, 5e-9])),
    ],
)
def test_counting_rejects_garbled_edges(clk_edges, div_edges):
    with pytest.raises(ValueError):
        divider.clock_counts(clk_edges, div_edges)


# the run's plan

def test_plan_steps_the_ratios_in_the_given_order():
    segments, params = divider.plan(2.0e9, SWING, divider.HIGH_RATIOS)
    assert [segment.ratio for segment in segments] == [17, 16, 15, 14]
    assert [params[f"ratio{k}"] for k in range(1, 5)] == [17, 16, 15, 14]
    assert [params[f"at{k}"] for k in range(2, 5)] == [segment.start_s for segment in segments[1:]]
    assert params["release"] == segments[0].start_s
    assert params["period"] == pytest.approx(500e-12)
    assert params["edge"] == pytest.approx(100e-12)
    lengths = np.diff([segment.start_s for segment in segments] + [params["stop"]]) / 500e-12
    assert lengths == pytest.approx([2 * 17 + 2 * ratio + extra for ratio, extra in zip((17, 16, 15, 14), (8, 2, 2, 2))])


def test_changes_lie_clear_of_the_clock_edges():
    segments, params = divider.plan(3.1e9, SWING, divider.LOW_RATIOS)
    phases = np.mod([segment.start_s for segment in segments], params["period"]) / params["period"]
    assert phases == pytest.approx([divider.CHANGE_PHASE] * 4)
    assert params["release"] >= divider.SETTLE_S


def test_the_deck_gets_every_parameter_it_reads():
    deck = divider.DECK.read_text()
    own = {"rsource", "bitedge", "ramp", "vdd", "rscale", "cscale", "wire", "ratio", "k"}
    used = set(re.findall(r"[a-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
    used -= {"bit", "floor", "pow", "f", "p"}
    _, params = divider.plan(2.0e9, SWING, divider.LOW_RATIOS)
    assert used - own - set(params) == set()


@pytest.mark.parametrize("frequency, swing, ratios", [
    (0.0, SWING, divider.LOW_RATIOS),
    (float("nan"), SWING, divider.LOW_RATIOS),
    (2e9, -0.1, divider.LOW_RATIOS),
    (2e9, SWING, (14, 15, 16)),
    (2e9, SWING, (14, 15, 16, 18)),
])
def test_plan_rejects_bad_inputs(frequency, swing, ratios):
    with pytest.raises(ValueError):
        divider.plan(frequency, swing, ratios)


# counting as the bench does it

@pytest.mark.parametrize("frequency, ratios", [(1.75e9, divider.LOW_RATIOS), (7.12e9, divider.HIGH_RATIOS)])
def test_a_clean_run_reads_no_error(frequency, ratios):
    result = result_of(frequency, ratios)
    assert result["count_errors"] == 0
    for segment in result["segments"]:
        assert len(segment["counts"]) >= divider.SETTLE_PERIODS + divider.COUNT_PERIODS
        assert set(segment["counts"][divider.SETTLE_PERIODS:]) == {segment["ratio"]}


def test_the_old_ratio_runs_on_into_the_settling_periods():
    result = result_of(2.29e9, divider.LOW_RATIOS)
    assert [segment["counts"][0] for segment in result["segments"][1:]] == [14, 15, 16]


@pytest.mark.parametrize("count", [15, 17])
def test_one_wrong_counted_period_reads_one(count):
    result = result_of(2.29e9, divider.LOW_RATIOS, wrong=(2, divider.SETTLE_PERIODS, count))
    assert result["count_errors"] == 1
    assert [segment["errors"] for segment in result["segments"]] == [0, 0, 1, 0]


def test_errors_count_periods_not_cycles():
    segments, _ = divider.plan(2.0e9, SWING, divider.LOW_RATIOS)
    counts = [[14, 14, 14, 28], [14, 15, 15, 15], [15, 16, 8, 16, 16], [16, 17]]
    assert divider.count_errors(counts, segments) == [1, 0, 1, 2]


def test_a_wrong_settling_period_is_skipped():
    result = result_of(2.29e9, divider.LOW_RATIOS, wrong=(2, divider.SETTLE_PERIODS - 1, 15))
    assert result["count_errors"] == 0


def test_a_dead_divider_misses_every_counted_period():
    result = result_of(2.29e9, divider.LOW_RATIOS, dead=True)
    assert result["count_errors"] == len(divider.LOW_RATIOS) * divider.COUNT_PERIODS


@pytest.mark.parametrize("wrong_at_low", [True, False])
@pytest.mark.parametrize("low_first", [True, False])
def test_both_frequencies_in_either_order(wrong_at_low, low_first):
    wrong = (1, divider.SETTLE_PERIODS + 1, 14)
    low = result_of(1.75e9, divider.LOW_RATIOS, wrong=wrong if wrong_at_low else None)
    high = result_of(5.16e9, divider.HIGH_RATIOS, wrong=None if wrong_at_low else wrong)
    runs = [low, high] if low_first else [high, low]
    assert divider.total_errors(runs) == 1


def test_both_ends_of_the_range_are_needed():
    low = result_of(1.75e9, divider.LOW_RATIOS)
    with pytest.raises(ValueError):
        divider.total_errors([low])
    with pytest.raises(ValueError):
        divider.total_errors([low, low])


def test_the_waveform_file_round_trip(tmp_path):
    time, waves, segments = run_columns(6.15e9, divider.HIGH_RATIOS, wrong=(3, divider.SETTLE_PERIODS, 15))
    write_wrdata(tmp_path / divider.DATA, time, waves)
    read_time, read = divider.read_waves(tmp_path / divider.DATA)
    assert divider.measure(read_time, read, VDD, segments)["count_errors"] == 1


@pytest.mark.parametrize("garble", ["missing file", "missing column", "renamed column", "text in a row", "nan",
                                    "short row"])
def test_a_missing_or_garbled_column_fails(tmp_path, garble):
    time, waves, _ = run_columns(6.15e9, divider.HIGH_RATIOS)
    path = tmp_path / divider.DATA
    if garble == "missing column":
        header = "time v(r0p) v(div)"
        np.savetxt(path, np.column_stack([time, waves["v(r0p)"], waves["v(div)"]]), header=header, comments="")
    elif garble == "renamed column":
        write_wrdata(path, time, waves, names=("v(r0p)", "v(r0n)", "v(divclk)"))
    elif garble != "missing file":
        write_wrdata(path, time, waves)
        lines = path.read_text().splitlines()
        if garble == "text in a row":
            lines[40] = lines[40].replace("e", "x", 1)
        elif garble == "nan":
            lines[40] = " ".join(["nan" if k == 2 else value for k, value in enumerate(lines[40].split())])
        else:
            lines[40] = " ".join(lines[40].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        divider.read_waves(path)


def test_segments_must_be_in_time_order():
    time, waves, segments = run_columns(6.15e9, divider.HIGH_RATIOS)
    with pytest.raises(ValueError):
        divider.measure(time, waves, VDD, segments[::-1])
    with pytest.raises(ValueError):
        divider.count_errors([[17]], segments)


# the band table's ends

def test_range_ends_are_the_tables_slowest_and_fastest_points():
    points = [
        {"band": 31, "fine": 0, "freq_hz": 1.75e9, "vtop_v": 0.40},
        {"band": 0, "fine": 511, "freq_hz": 5.16e9, "vtop_v": 0.47},
        {"band": 12, "fine": 256, "freq_hz": 3.9e9, "vtop_v": 0.44},
        {"band": 30, "fine": 0, "freq_hz": float("nan"), "vtop_v": 0.40},
    ]
    slowest, fastest = divider.range_ends(points, 1.75, 5.16)
    assert (slowest["band"], fastest["band"]) == (31, 0)
    slowest, fastest = divider.range_ends(points[::-1], 1.75, 5.16)
    assert (slowest["band"], fastest["band"]) == (31, 0)
    with pytest.raises(ValueError):
        divider.range_ends(points, 1.80, 5.16)
    with pytest.raises(ValueError):
        divider.range_ends([], 1.75, 5.16)


def test_a_stall_is_read_from_the_log(tmp_path):
    deck = tmp_path / "divider_ratios.sp"
    assert not divider._stalled(deck)
    deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.97e-10\n")
    assert divider._stalled(deck)
    deck.with_suffix(".log").write_text("Error: unknown subckt divider\n")
    assert not divider._stalled(deck)
