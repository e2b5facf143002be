import math

import numpy as np
import pytest

from benches import divider

CLK = 250e-12


def clock(cycles, period=CLK, start=0.0):
    return start + period * np.arange(cycles)


def divided(clk_edges, counts, first=3):
    """DIV edges 30 ps after the clk edges that end each period of COUNTS clk periods."""
    index = first + np.concatenate(([0], np.cumsum(counts)))
    return clk_edges[index] + 30e-12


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


# counting

def test_counts_of_a_clean_divide_by_16():
    clk_edges = clock(200)
    div_edges = divided(clk_edges, [16] * 8)
    assert list(divider.clock_counts(clk_edges, div_edges)) == [16] * 8
    assert divider.period_ratios(clk_edges, div_edges) == pytest.approx([16.0] * 8)
    assert divider.exact_periods(clk_edges, div_edges, 16) == 8
    assert divider.count_exact(clk_edges, div_edges, 16)


@pytest.mark.parametrize("wrong", [15, 17, 8, 32])
def test_a_swapped_ratio_is_not_exact(wrong):
    clk_edges = clock(200)
    div_edges = divided(clk_edges, [16] * 8)
    assert divider.exact_periods(clk_edges, div_edges, wrong) == 0
    assert not divider.count_exact(clk_edges, div_edges, wrong)


def test_every_ratio_is_told_apart():
    clk_edges = clock(300)
    for actual in divider.RATIOS:
        div_edges = divided(clk_edges, [actual] * 7)
        verdicts = {ratio: divider.count_exact(clk_edges, div_edges, ratio) for ratio in divider.RATIOS}
        assert verdicts == {ratio: ratio == actual for ratio in divider.RATIOS}


def test_one_bad_period_splits_the_run_in_either_order():
    clk_edges = clock(300)
    early = divided(clk_edges, [17, 17, 16, 17, 17, 17, 17, 17, 17])
    late = divided(clk_edges, [17, 17, 17, 17, 17, 17, 16, 17, 17])
    assert divider.exact_periods(clk_edges, early, 17) == 6
    assert divider.exact_periods(clk_edges, late, 17) == 6
    short = divided(clk_edges, [17, 17, 17, 16, 17, 17, 17, 17, 17])
    assert divider.exact_periods(clk_edges, short, 17) == 5
    assert not divider.count_exact(clk_edges, short, 17)


def test_five_periods_are_too_few():
    clk_edges = clock(200)
    assert divider.exact_periods(clk_edges, divided(clk_edges, [14] * 5), 14) == 5
    assert not divider.count_exact(clk_edges, divided(clk_edges, [14] * 5), 14)
    assert divider.count_exact(clk_edges, divided(clk_edges, [14] * 6), 14)


def test_a_runt_pulse_breaks_the_count():
    clk_edges = clock(200)
    div_edges = divided(clk_edges, [16] * 8)
    runt = np.sort(np.append(div_edges, div_edges[3] + 40e-12))
    assert divider.exact_periods(clk_edges, runt, 16) == 5
    assert not divider.count_exact(clk_edges, runt, 16)


def test_period_ratio_follows_a_changing_clock():
    clk_edges = np.concatenate((clock(100), clock(101, 2 * CLK, 99 * CLK)[1:]))
    div_edges = np.array([clk_edges[10], clk_edges[26], clk_edges[130], clk_edges[146]])
    ratios = divider.period_ratios(clk_edges, div_edges)
    assert ratios[0] == pytest.approx(16.0)
    assert ratios[2] == pytest.approx(16.0)
    assert list(divider.clock_counts(clk_edges, div_edges)) == [16, 104, 16]


@pytest.mark.parametrize(
    "clk_edges, div_edges",
    [
        (np.array([]), np.array([1e-9, 2e-9])),
        (clock(100)[::-1], np.array([1e-9, 2e-9])),
        (clock(100), np.array([2e-9, 1e-9])),
        (clock(10), np.array([1e-9, 5e-9])),
        (np.array([0.0, np.nan, 2e-9]), np.array([1e-9])),
    ],
)
def test_counting_rejects_garbled_edges(clk_edges, div_edges):
    with pytest.raises(ValueError):
        divider.clock_counts(clk_edges, div_edges)


def test_ratio_must_be_a_divide_ratio():
    clk_edges = clock(200)
    div_edges = divided(clk_edges, [16] * 8)
    for ratio in (16.5, 1, 0):
        with pytest.raises(ValueError):
            divider.exact_periods(clk_edges, div_edges, ratio)


# release latency and pulse shape

def test_release_latency_counts_the_edges_in_between():
    clk_edges = clock(40)
    cycles, seconds = divider.release_latency(1.1e-9, clk_edges, np.array([0.5e-9, 1.63e-9, 5.63e-9]))
    assert cycles == 2
    assert seconds == pytest.approx(0.53e-9)
    cycles, seconds = divider.release_latency(1.3e-9, clk_edges, np.array([2.13e-9]))
    assert cycles == 3
    assert seconds == pytest.approx(0.83e-9)


def test_release_latency_needs_an_edge_after_the_release():
    clk_edges = clock(40)
    with pytest.raises(ValueError):
        divider.release_latency(3e-9, clk_edges, np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        divider.release_latency(math.nan, clk_edges, np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        divider.release_latency(1e-9, clk_edges, np.array([25e-9]))


def test_high_times_pair_each_rise_with_the_next_fall():
    rising = np.array([1.0, 5.0, 9.0])
    falling = np.array([0.5, 3.0, 7.5])
    assert divider.high_times(rising, falling) == pytest.approx([2.0, 2.5])
    assert divider.high_times(np.array([1.0, 5.0]), np.array([3.5, 6.0])) == pytest.approx([2.5, 1.0])
    with pytest.raises(ValueError):
        divider.high_times(np.array([]), falling)


# power

def test_power_of_a_constant_and_a_pulsed_current():
    time = np.linspace(0.0, 10e-9, 1001)
    assert divider.average_power(time, np.full_like(time, 20e-6), 0.7, 1e-9, 9e-9) == pytest.approx(14e-6)
    pulsed = np.where((time % 1e-9) < 0.25e-9, 80e-6, 0.0)
    assert divider.average_power(time, pulsed, 0.7, 1e-9, 9e-9) == pytest.approx(14e-6, rel=0.02)


def test_power_rejects_a_bad_window_or_record():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(time, 1e-6)
    for start, stop in ((5e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 11e-9)):
        with pytest.raises(ValueError):
            divider.average_power(time, current, 0.7, start, stop)
    with pytest.raises(ValueError):
        divider.average_power(time, current[:-1], 0.7, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        divider.average_power(time, current, 0.0, 1e-9, 2e-9)


# deck and search

@pytest.mark.parametrize("ratio, bit0, bit1", [(14, 0, 0), (15, 1, 0), (16, 0, 1), (17, 1, 1)])
def test_ratio_bits_in_the_deck(ratio, bit0, bit1):
    body, release, stop = divider.deck_body("x", 4e9, ratio, 6, 5e-12)
    sources = {line.split()[0]: line for line in body.splitlines() if line.startswith("vratio")}
    for name, bit in (("vratio0", bit0), ("vratio1", bit1)):
        assert sources[name].endswith(" 0)" if bit else " {vdd})")
    assert stop - release == pytest.approx((6 * ratio + 10) * 250e-12)
    assert (release / 250e-12) % 1 == pytest.approx(0.5)


def test_search_brackets_the_top_frequency(monkeypatch):
    tried = []

    def fake_check(corner, folder, frequency, ratio, *rest, **options):
        tried.append(frequency)
        return {"exact": frequency < 9.3e9}

    monkeypatch.setattr(divider, "check", fake_check)
    found = divider.search_top(None, "unused", 17, [3e9, 4.25e9, 6.5e9], 6.5e9, steps=4)
    assert len(tried) == 4
    assert tried[0] == pytest.approx(9.75e9)
    assert 8.5 < found["top_ghz"] < 9.3
    assert not found["ceiling"]
    assert divider.search_top(None, "unused", 17, [], 6.5e9)["top_ghz"] is None


def test_search_reports_its_ceiling(monkeypatch):
    monkeypatch.setattr(divider, "check", lambda *args, **options: {"exact": True})
    found = divider.search_top(None, "unused", 14, [6.5e9], 6.5e9, steps=3)
    assert found["ceiling"]
    assert found["top_ghz"] == pytest.approx(6.5 + 6.5 * 7 / 8)


def test_a_stall_is_read_from_the_log(tmp_path):
    deck = tmp_path / "count.sp"
    assert not divider._stalled(deck)
    deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.39e-09\n")
    assert divider._stalled(deck)
    deck.with_suffix(".log").write_text("Error: unknown subckt divider\n")
    assert not divider._stalled(deck)
