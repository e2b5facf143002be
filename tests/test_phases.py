import subprocess

import numpy as np
import pytest

from benches import mismatch, phases
from benches.common import SimulationError

VDD = 0.7
PERIOD = 280e-12


def clock(time, delay, period=PERIOD, edge=10e-12):
    """Trapezoidal clock rising at DELAY + n*PERIOD through vdd/2, with linear edges of EDGE."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def eight_phases(time, errors=np.zeros(8)):
    return [clock(time, 100e-12 + k * PERIOD / 8 + errors[k]) for k in range(8)]


TIME = np.arange(0, 2e-9, 0.25e-12)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    wave = np.array([0.0, 0.2, 0.6, 0.1])
    assert phases.crossings(time, wave, 0.35) == pytest.approx([1.375e-12])
    assert phases.crossings(time, wave, 0.35, rising=False) == pytest.approx([2.5e-12])


def test_crossings_of_a_clock():
    edges = phases.crossings(TIME, clock(TIME, 100e-12), VDD / 2)
    assert edges[0] == pytest.approx(100e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, PERIOD), abs=1e-15)


@pytest.mark.parametrize("time, wave", [
    ([0, 1e-12], [0.0, np.nan]),
    ([0, 1e-12, 1e-12], [0.0, 0.3, 0.6]),
    ([0, 1e-12], [0.0, 0.3, 0.6]),
])
def test_crossings_reject_garbled_input(time, wave):
    with pytest.raises(SimulationError):
        phases.crossings(time, wave, 0.35)


def test_ideal_phases_have_no_spacing_error():
    rows = mismatch.phase_edges(TIME, eight_phases(TIME), VDD / 2)
    assert rows.shape[1] == 9
    assert rows.shape[0] >= 5
    assert mismatch.spacing_errors(rows) == pytest.approx(np.zeros(8), abs=1e-15)


def test_one_late_phase_gives_plus_and_minus():
    errors = np.zeros(8)
    errors[3] = 1e-12
    rows = mismatch.phase_edges(TIME, eight_phases(TIME, errors), VDD / 2)
    result = mismatch.spacing_errors(rows)
    expected = np.zeros(8)
    expected[2], expected[3] = 1e-12, -1e-12
    assert result == pytest.approx(expected, abs=1e-16)


def test_swapped_pair_of_phases_shows_as_large_errors():
    waves = eight_phases(TIME)
    waves[1], waves[2] = waves[2], waves[1]
    rows = mismatch.phase_edges(TIME, waves, VDD / 2)
    step = PERIOD / 8
    expected = np.array([step, -2 * step, step, 0, 0, 0, 0, 0])
    assert mismatch.spacing_errors(rows) == pytest.approx(expected, abs=1e-16)


def test_missing_phase_raises():
    waves = eight_phases(TIME)
    waves[5] = np.zeros_like(TIME)
    with pytest.raises(SimulationError):
        mismatch.phase_edges(TIME, waves, VDD / 2)


def test_phase_missing_for_one_cycle_raises():
    waves = eight_phases(TIME)
    hole = (TIME > 700e-12) & (TIME < 1000e-12)
    waves[4] = np.where(hole, 0.0, waves[4])
    with pytest.raises(SimulationError):
        mismatch.phase_edges(TIME, waves, VDD / 2)


def test_seven_phases_raise():
    with pytest.raises(SimulationError):
        mismatch.phase_edges(TIME, eight_phases(TIME)[:7], VDD / 2)


def test_spacing_statistics_known_values():
    errors = np.zeros((4, 8))
    errors[:, 2] = [1.0, 2.0, 3.0, 4.0]
    errors[:, 6] = [-1.0, -1.0, -1.0, -1.0]
    stats = mismatch.spacing_statistics(errors)
    sigma = np.std([1.0, 2.0, 3.0, 4.0], ddof=1)
    assert stats["mean"][2] == pytest.approx(2.5)
    assert stats["sigma"][2] == pytest.approx(sigma)
    assert stats["sigma"][6] == 0
    assert stats["figure"] == pytest.approx(2.5 + 3 * sigma)


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_spacing_statistics_picks_the_worst_in_either_order(first, second):
    errors = np.zeros((3, 8))
    errors[:, first] = [0.1, 0.2, 0.3]
    errors[:, second] = [-2.0, -2.0, -2.0]
    assert mismatch.spacing_statistics(errors)["figure"] == pytest.approx(2.0)
    errors[:, second] = [-0.1, -0.1, -0.1]
    assert mismatch.spacing_statistics(errors)["figure"] == pytest.approx(0.2 + 3 * 0.1)


@pytest.mark.parametrize("errors", [np.zeros((1, 8)), np.zeros((5, 7)), np.full((3, 8), np.nan)])
def test_spacing_statistics_rejects_bad_input(errors):
    with pytest.raises(SimulationError):
        mismatch.spacing_statistics(errors)


def test_buffer_delay_and_rise_time():
    ring = np.sin(2 * np.pi * TIME / PERIOD)
    phase = clock(TIME, 30e-12, edge=20e-12)
    assert phases.buffer_delay(TIME, ring, phase, VDD / 2) == pytest.approx(30e-12, abs=0.3e-12)
    assert phases.rise_time(TIME, phase, VDD) == pytest.approx(12e-12, abs=0.3e-12)
    with pytest.raises(SimulationError):
        phases.rise_time(TIME, np.zeros_like(TIME), VDD)


def test_average_power_sign_and_window():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert phases.average_power(time, current, VDD, 0, 0.4e-9) == pytest.approx(0.7e-3)
    assert phases.average_power(time, current, VDD, 0.6e-9, 1e-9) == pytest.approx(2.1e-3)
    with pytest.raises(SimulationError):
        phases.average_power(time, current, VDD, 0.5e-9, 2e-9)


def test_step_cost_reads_rusage():
    log = "Accepted timepoints = 3023\nTransient analysis time = 66.7\n"
    cost = phases.step_cost(log)
    assert cost["steps"] == 3023
    assert cost["ms_per_step"] == pytest.approx(22.06, abs=0.01)
    with pytest.raises(SimulationError):
        phases.step_cost("Accepted timepoints = 3023\n")


def test_count_elements_expands_nested_subcircuits():
    bodies = {
        "inv": [["N1", "y", "a", "vdd", "vdd", "pmos_rvt", "nfin=2"], ["N2", "y", "a", "0", "0", "nmos_rvt"],
                ["C1", "y", "0", "1f"]],
        "pair": [["X1", "a", "b", "inv"], ["X2", "b", "c", "inv"], ["R1", "c", "0", "1k"]],
    }
    top = [["X1", "in", "out", "pair"], ["X2", "in", "out", "inv"], ["V1", "vdd", "0", "0.7"]]
    counts = phases.count_elements(bodies, top)
    assert counts["transistor"] == 6
    assert counts["C"] == 3
    assert counts["R"] == 1
    with pytest.raises(SimulationError):
        phases.count_elements(bodies, [["X9", "a", "missing"]])


def test_pulse_widths_pairs_rise_with_next_fall():
    wave = clock(TIME, 100e-12)
    widths = phases.pulse_widths(TIME, wave, VDD / 2)
    assert widths == pytest.approx(np.full(widths.size, PERIOD / 2), abs=1e-15)
    runt = np.where((TIME > 650e-12) & (TIME < 660e-12), VDD, 0.0)
    assert phases.pulse_widths(TIME, runt, VDD / 2) == pytest.approx([10e-12], abs=0.5e-12)


def test_phase_path_ports_and_cells():
    level = mismatch.ROOT / "spice" / "phases.sp"
    bodies = phases._subckt_bodies([level])
    header = next(line for line in level.read_text().splitlines() if line.startswith(".subckt phases"))
    assert header.split()[2:6] == ["vdd", "vss", "ph_en", "dco_en"]
    called = {tokens[-1] for tokens in bodies["phases"] if tokens[0][0].upper() == "X"}
    assert not any(name.endswith("_ASAP7_75t_R") for name in called)
    assert {"bit_buffer", "enable_inverter", "sync_flop", "phase_buffer"} <= called


def test_gate_shift_known_answer_and_sign():
    assert phases.gate_shift_pct(4.06e9, 4.0e9) == pytest.approx(1.5)
    assert phases.gate_shift_pct(4.0e9, 4.06e9) == pytest.approx(-1.4778, abs=1e-4)
    assert phases.gate_shift_pct(3.9786e9, 3.9784e9) == pytest.approx(0.005, abs=1e-4)


@pytest.mark.parametrize("gated, running", [
    (np.nan, 4e9), (4e9, np.inf), (0.0, 4e9), (4e9, -4e9), (None, 4e9), ("fast", 4e9),
])
def test_gate_shift_rejects_garbled_frequencies(gated, running):
    with pytest.raises(SimulationError):
        phases.gate_shift_pct(gated, running)


RELEASE = 500e-12


def released_clock(time, first_width=PERIOD / 2, start=600e-12):
    """Clock held low until START, whose first pulse is FIRST_WIDTH wide."""
    wave = np.where(time >= start, clock(time, start), 0.0)
    runt_end = start + first_width
    first = (time >= start) & (time < start + PERIOD)
    wave[first] = np.where(time[first] < runt_end, VDD, 0.0)
    return wave


def test_release_pulses_whole_first_pulse():
    pulses = phases.release_pulses(TIME, released_clock(TIME), VDD / 2, RELEASE)
    assert pulses["ratio"] == pytest.approx(1.0, abs=0.01)
    assert pulses["steady_s"] == pytest.approx(PERIOD / 2, abs=0.5e-12)
    assert pulses["idle_v"] == 0


def test_release_pulses_reads_a_runt():
    pulses = phases.release_pulses(TIME, released_clock(TIME, first_width=30e-12), VDD / 2, RELEASE)
    assert pulses["first_s"] == pytest.approx(30e-12, abs=0.5e-12)
    assert pulses["ratio"] == pytest.approx(30 / 140, abs=0.01)


@pytest.mark.parametrize("wave, release", [
    (clock(TIME, 100e-12), RELEASE),
    (released_clock(TIME, start=1.6e-9), RELEASE),
    (released_clock(TIME), 3e-9),
    (released_clock(TIME)[:-1], RELEASE),
])
def test_release_pulses_rejects_what_cannot_show_a_release(wave, release):
    with pytest.raises(SimulationError):
        phases.release_pulses(TIME, wave, VDD / 2, release)


def running_phase(time, k, frequency):
    """PH[k] released after RELEASE_S and held in a low half after HOLD_S, as the running run gives."""
    period = 1 / frequency
    start = phases.RELEASE_S + 100e-12 + k * period / 8
    cycles = np.floor((phases.HOLD_S - start) / period)
    stop = start + (cycles + 0.75) * period
    return np.where((time >= start - 5e-12) & (time < stop), clock(time, start, period=period), 0.0)


def gate_run(folder, frequency, running=False, rows=None):
    """A waveform file as the gate deck writes it: time, r0p, r0n, PH0..PH7 and the supply current."""
    time = np.arange(0, phases.STOP_S + 0.25e-12, 0.5e-12)
    ring = 0.3 * np.sin(2 * np.pi * frequency * time)
    columns = [time, 0.3 + ring, 0.3 - ring]
    for k in range(8):
        columns.append(running_phase(time, k, frequency) if running else np.zeros_like(time))
    columns.append(np.full_like(time, -2e-3 if running else -1e-3))
    data = np.column_stack(columns)
    if rows is not None:
        data = data[:, :rows]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / phases.GATE_DATA, data)
    return folder


def test_gate_figures_as_the_bench_reads_them(tmp_path):
    gated = phases.read_gate(gate_run(tmp_path / "gated", 4.06e9))
    running = phases.read_gate(gate_run(tmp_path / "running", 4.0e9, running=True))
    figures = phases.gate_figures(gated, running, VDD)
    assert figures["gated_ghz"] == pytest.approx(4.06, abs=1e-3)
    assert figures["running_ghz"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ph_gate_shift_pct"] == pytest.approx(1.5, abs=0.03)
    assert figures["gated_power_mw"] == pytest.approx(0.7, abs=1e-6)
    assert figures["running_power_mw"] == pytest.approx(1.4, abs=1e-6)
    assert figures["first_pulse_ratio_min"] == pytest.approx(1.0, abs=0.02)
    assert figures["last_pulse_ratio_min"] == pytest.approx(1.0, abs=0.02)
    assert figures["held_max_v"] == 0
    assert figures["standby_max_v"] == 0


def test_gate_figures_keep_the_sign_of_the_shift(tmp_path):
    slow_gated = phases.read_gate(gate_run(tmp_path / "gated", 4.0e9))
    fast_running = phases.read_gate(gate_run(tmp_path / "running", 4.06e9, running=True))
    figures = phases.gate_figures(slow_gated, fast_running, VDD)
    assert figures["ph_gate_shift_pct"] == pytest.approx(-1.478, abs=0.03)


def shorten_pulse(time, wave, index, width):
    """Cut pulse INDEX of WAVE (negative from the end) to WIDTH."""
    rises = np.nonzero((wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2))[0] + 1
    first = rises[index]
    stop = np.nonzero(wave[first:] < VDD / 2)[0][0] + first
    wave[np.searchsorted(time, time[first] + width):stop] = 0.0


@pytest.mark.parametrize("pulse, key", [(0, "first_pulse_ratio_min"), (-1, "last_pulse_ratio_min")])
@pytest.mark.parametrize("runt, whole", [(0, 7), (7, 0)])
def test_gate_figures_take_the_narrowest_pulse(tmp_path, pulse, key, runt, whole):
    gated = phases.read_gate(gate_run(tmp_path / "gated", 4.0e9))
    time, columns = phases.read_gate(gate_run(tmp_path / "running", 4.0e9, running=True))
    shorten_pulse(time, columns[f"ph{runt}"], pulse, 40e-12)
    shorten_pulse(time, columns[f"ph{whole}"], pulse, 110e-12)
    figures = phases.gate_figures(gated, (time, columns), VDD)
    assert figures[key] == pytest.approx(40 / 125, abs=0.02)


@pytest.mark.parametrize("start, key", [(phases.HOLD_S, "held_max_v"), (phases.STANDBY_S, "standby_max_v")])
def test_gate_figures_catch_a_phase_left_high(tmp_path, start, key):
    gated = phases.read_gate(gate_run(tmp_path / "gated", 4.0e9))
    time, columns = phases.read_gate(gate_run(tmp_path / "running", 4.0e9, running=True))
    columns["ph5"][time > start + 0.1e-9] = VDD
    figures = phases.gate_figures(gated, (time, columns), VDD)
    assert figures[key] == pytest.approx(VDD)
    columns["ph5"][time > start + 0.1e-9] = 0.05
    assert phases.gate_figures(gated, (time, columns), VDD)[key] == pytest.approx(0.05, abs=0.01)


def test_gate_figures_reject_phases_that_run_while_held(tmp_path):
    running = phases.read_gate(gate_run(tmp_path / "running", 4.0e9, running=True))
    with pytest.raises(SimulationError):
        phases.gate_figures(running, running, VDD)


def test_read_gate_rejects_a_missing_column_or_file(tmp_path):
    with pytest.raises(SimulationError):
        phases.read_gate(gate_run(tmp_path / "short", 4.0e9, rows=11))
    with pytest.raises(SimulationError):
        phases.read_gate(tmp_path / "absent")


def test_fault_patch_applies_and_says_what_it_is():
    path = mismatch.ROOT / "tests" / "faults" / "phases_tails_on_ph_en.patch"
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(path)], cwd=mismatch.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_gate_bench_refuses_a_bad_corner_or_worker_count(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("ISHLOCK_WORKERS", "1")
    assert phases.main(["gate", "--corner", "nowhere", "--folder", str(tmp_path / "run")]) == 2
    monkeypatch.setenv("ISHLOCK_WORKERS", "two")
    assert phases.main(["gate", "--corner", "tt", "--folder", str(tmp_path / "run")]) == 2
    monkeypatch.setenv("ISHLOCK_WORKERS", "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_CORNER", "weird")
    assert phases.main(["gate"]) == 2
    assert not (tmp_path / "run").exists() and not (tmp_path / "signoff").exists()
