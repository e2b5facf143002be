"""Figures of the loop runs: phase error, lock error, cycle count, correction sign, spur, power."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or sequence that cannot give the figure."""


def _finite_array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: not finite")
    return array


def crossings(time, voltage, level, rising=True):
    """Times where VOLTAGE crosses LEVEL in the given direction, by linear interpolation."""
    time = _finite_array(time, "time", 2)
    voltage = _finite_array(voltage, "voltage", 2)
    if time.size != voltage.size:
        raise MeasureError("time and voltage differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = voltage > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges, t_target):
    """t_DIV - t_REF - t_target for each DIV edge, paired with the REF edge nearest to it less t_target."""
    ref_edges = _finite_array(ref_edges, "ref edges", 2)
    div_edges = _finite_array(div_edges, "div edges", 1)
    period = np.median(np.diff(ref_edges))
    errors = []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(edge - t_target - ref_edges))]
        error = edge - nearest - t_target
        if abs(error) > period / 2:
            raise MeasureError(f"DIV edge at {edge:.4g} s has no REF edge within half a period")
        errors.append(error)
    return np.array(errors)


def window_offset(windows_s, stages, lsb_s, least=8):
    """Mean of what the TDC read (stages times the LSB) less the pin skew of its window."""
    windows = _finite_array(windows_s, "windows", least)
    stages = _finite_array(stages, "stages", least)
    if windows.size != stages.size:
        raise MeasureError(f"{windows.size} windows against {stages.size} readings")
    if not np.isfinite(lsb_s) or lsb_s <= 0:
        raise MeasureError(f"the LSB must be positive, not {lsb_s}")
    return float(np.mean(stages * lsb_s - windows))


def lock_error(errors, last=16):
    """Mean of |phase error| over the last LAST cycles."""
    errors = _finite_array(errors, "phase errors", last)
    return float(np.mean(np.abs(errors[-last:])))


def cycle_counts(dco_edges, ref_edges):
    """DCO cycles in each reference period [REF_k, REF_k+1), as the DCO's phase advance.

    The phase at a REF edge is the index of the DCO edge before it plus the fraction of the DCO
    period elapsed since, so an edge that sits on a REF edge moves a fraction of a cycle between
    periods and not a whole one. The DCO edges must span every REF edge.
    """
    dco_edges = _finite_array(dco_edges, "dco edges", 2)
    ref_edges = _finite_array(ref_edges, "ref edges", 2)
    if np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("ref edges are not increasing")
    if np.any(np.diff(dco_edges) <= 0):
        raise MeasureError("dco edges are not increasing")
    if ref_edges[0] < dco_edges[0] or ref_edges[-1] > dco_edges[-1]:
        raise MeasureError("the DCO edges do not span the reference periods")
    phase = np.interp(ref_edges, dco_edges, np.arange(dco_edges.size, dtype=float))
    return np.diff(phase)


def end_skew(div_edges, last_ref, held_skew, ref_period):
    """DIV - REF at the last REF edge, from the DIV edge nearest to it plus the held skew.

    The held skew is a few ps, so the DIV edge that pairs with the last REF edge may come just
    ahead of it.
    """
    div_edges = _finite_array(div_edges, "div edges", 1)
    pairs = div_edges - last_ref - held_skew
    nearest = int(np.argmin(np.abs(pairs)))
    if abs(pairs[nearest]) > ref_period / 2:
        raise MeasureError("no DIV edge within half a period of the last REF edge and the held skew")
    return float(div_edges[nearest] - last_ref)


def count_error(cycles, ratio, end_skew=None, held_skew=None, dco_period=None):
    """Largest departure in whole DCO cycles: the cycles of any one reference period against N,
    and one more where the sum over k periods strays more than a cycle from N k, or where DIV - REF
    ends more than half a DCO period from the held skew. A correct loop reads 0, a period of N + 1
    cycles 1.
    """
    cycles = _finite_array(cycles, "cycle counts", 1)
    if ratio <= 0:
        raise MeasureError("divide ratio must be positive")
    departure = int(np.max(np.abs(np.round(cycles) - ratio)))
    drift = np.abs(np.cumsum(cycles) - ratio * np.arange(1, cycles.size + 1))
    if np.max(drift) > 1:
        departure = max(departure, 1)
    if end_skew is not None:
        if held_skew is None or dco_period is None or not dco_period > 0:
            raise MeasureError("the end skew needs the held skew and the DCO period")
        if not np.isfinite(end_skew) or abs(end_skew - held_skew) > dco_period / 2:
            departure = max(departure, 1)
    return departure


def sign_errors(fine_after, fine_locked, step_sign):
    """Cycles after a phase step in which the correction made so far lacks the step's sign.

    The correction is the phase that the DCO has gained since the step, the running sum of FINE's
    departures from the locked code. A DIV-late step (STEP_SIGN +1) must make it positive, an early
    one negative. Each departure alone changes sign once the step is worked off, because FINE then
    returns to its locked code and may undershoot it, so the sum is what the step must show. A sum
    of zero counts as wrong, because it shows no correction.
    """
    fine_after = _finite_array(fine_after, "fine codes", 1)
    if step_sign not in (1, -1):
        raise MeasureError("step sign must be +1 or -1")
    correction = np.cumsum(fine_after - float(fine_locked))
    return int(np.sum(np.sign(correction) != step_sign))


SPUR_PERIODS = 8


def spur_dbc(edges, f_ref, ratio, least=SPUR_PERIODS):
    """Sideband at f_ref of a clock's phase modulation, from its rising edges, and its resolution (dBc).

    The edges span whole reference periods of RATIO cycles, at least LEAST of them. The timing
    residue about the mean period has its trend (a quadratic in time) fitted together with every
    harmonic of f_ref and removed, and the rest is averaged over the reference periods. The
    average's component at f_ref gives the peak phase deviation beta, and a narrow-band sideband is
    beta/2. The resolution is the same level for the standard error of that component, taken from
    its scatter between periods.
    """
    edges = _finite_array(edges, "clock edges", least * ratio + 1)
    periods = (edges.size - 1) / ratio
    if abs(periods - round(periods)) > 1e-9:
        raise MeasureError(f"{edges.size} edges do not span whole reference periods of {ratio} cycles")
    periods = int(round(periods))
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    index = np.arange(edges.size, dtype=float)
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    residue = edges - (edges[0] + mean_period * index)

    # trend and periodic part fitted together, so that neither leaks into the other
    scaled = index / index[-1]
    columns = [np.ones_like(index), scaled, scaled ** 2]
    for harmonic in range(1, ratio // 2 + 1):
        angle = 2 * np.pi * harmonic * index / ratio
        columns.append(np.cos(angle))
        if 2 * harmonic != ratio:
            columns.append(np.sin(angle))
    design = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(design, residue, rcond=None)
    periodic = residue - design[:, :3] @ fit[:3]

    # synchronous average over the reference periods
    cycles = periodic[:-1].reshape(periods, ratio)
    kernel = np.exp(-2j * np.pi * np.arange(ratio) / ratio)
    components = 2 * (cycles @ kernel) / ratio
    component = np.mean(components)
    scatter = np.sqrt(np.sum(np.abs(components - component) ** 2) / (periods - 1) / periods)

    def level(amplitude):
        beta = 2 * np.pi * amplitude / mean_period
        return float(20 * np.log10(beta / 2)) if beta > 0 else -400.0

    return level(abs(component)), level(scatter)


def skew_offsets(ref_edges, div_edges, held_skew):
    """DIV - REF less the held skew for each REF edge, from the DIV edge nearest to it plus the held
    skew, so that a DIV edge that comes before its REF edge is paired with it and not the one before."""
    ref_edges = _finite_array(ref_edges, "ref edges", 1)
    div_edges = _finite_array(div_edges, "div edges", 1)
    offsets = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge - held_skew))]
        offset = nearest - edge - held_skew
        if abs(offset) > 1e-9:
            raise MeasureError(f"REF edge at {edge:.4g} s has no DIV edge within 1 ns of the held skew")
        offsets.append(offset)
    return np.array(offsets)


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of VDD whose source current is CURRENT (ngspice sign: negative out)."""
    time = _finite_array(time, "time", 2)
    current = _finite_array(current, "current", 2)
    if time.size != current.size:
        raise MeasureError("time and current differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the waveform")
    mask = (time >= start) & (time <= stop)
    energy = np.trapezoid(-current[mask], time[mask]) * vdd
    return float(energy / (time[mask][-1] - time[mask][0]))
