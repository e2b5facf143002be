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
    """DCO rising edges within each reference period [REF_k, REF_k+1)."""
    dco_edges = _finite_array(dco_edges, "dco edges", 1)
    ref_edges = _finite_array(ref_edges, "ref edges", 2)
    if np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("ref edges are not increasing")
    counts = np.histogram(dco_edges, bins=ref_edges)[0]
    return counts.astype(int)


def count_error(counts, ratio):
    """Largest |count - N| over the reference periods."""
    counts = _finite_array(counts, "cycle counts", 1)
    if ratio <= 0:
        raise MeasureError("divide ratio must be positive")
    return int(np.max(np.abs(counts - ratio)))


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


def spur_dbc(edges, f_ref, ratio):
    """Sideband at f_ref of the phase modulation of a clock, from its rising edges (dBc).

    The edges must span a whole number of reference periods, so the first and last edge share
    the modulation's phase and give the mean period.  The residue is the timing error, and its Fourier component at f_ref gives the peak phase
    deviation beta; a narrow-band sideband is beta/2.
    """
    edges = _finite_array(edges, "clock edges", 2 * ratio + 1)
    spans = (edges.size - 1) / ratio
    if abs(spans - round(spans)) > 1e-9:
        raise MeasureError(f"{edges.size} edges do not span whole reference periods of {ratio} cycles")
    index = np.arange(edges.size)
    slope = (edges[-1] - edges[0]) / (edges.size - 1)
    if slope <= 0 or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    residue = edges - (edges[0] + slope * index)
    cycles = residue[:-1]
    phase = 2 * np.pi * index[:-1] / ratio
    component = 2 * np.mean(cycles * np.exp(-1j * phase))
    beta = 2 * np.pi * abs(component) / slope
    if beta == 0:
        return -400.0
    return float(20 * np.log10(beta / 2))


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
