import math
from collections import deque
from typing import NamedTuple

import numpy as np

from .loop import GAIN_SCALE_UNITY, band_frequency, controller_of, period, t_target, tdc_gain
from .params import FINE_MAX, FRACTION_BITS, RING_PHASES, COUNTER_CYCLES, shift_pair

POSITIONS = RING_PHASES * COUNTER_CYCLES
ONE = 1 << FRACTION_BITS
INTEGRATOR_MAX = (FINE_MAX + 1) * ONE - 1
SETTLE_LIMIT_S = 20e-12
SETTLE_WINDOW = 8
GAIN_SCALE_SHIFT = 6


class Trace(NamedTuple):
    phase_error_s: np.ndarray
    fine: np.ndarray
    e: np.ndarray


def shifted(error, shift):
    """error * 2^-shift with FRACTION_BITS fractional bits; a shift of 0 gives nothing."""
    return (error << FRACTION_BITS) >> shift if shift else 0


class Loop:
    """The loop cycle by cycle: DCO phase, gated-ring TDC, decode and the integer PI filter.

    Cycle k covers the REF period [kT, (k+1)T]. The DIV edge k falls delta_k after REF edge k,
    the logic reads the TDC at kT + T/2 and its new FINE is loaded (delay_cycles - 1/2) edges later.
    PARAMS holds what the logic knows (gains, N_ref, TARGET); PLANT holds the DCO bands in force.
    HOLD_AT_RAIL freezes the integrator while the output sits beyond a FINE rail (the logic's PI
    saturates without it). GAIN_SCALE is the logic's error scale after band search, 64 for unity.
    WAKE is (seconds from the enables to REF edge 0, time constant) of a ring still settling after
    standby, whose frequency then approaches its own as 1 - exp(-t / tau).

    CONTROLLER defaults to the parameter set's own (controller_of). The logic's PI filter runs in its
    integer arithmetic; any other controller runs as its difference equation on the scaled error,
    added to INTEG0, with its output held within FINE's range and carried so into its recursion.
    """

    def __init__(
        self, params, band, fine0, integ0, e0_s, plant=None, rng=None, n_ref=None, hold_at_rail=True,
        gain_scale=GAIN_SCALE_UNITY, wake=None, controller=None,
    ):
        self.params = params
        self.plant = params if plant is None else plant
        self.band = band
        self.t = period(params)
        self.n = params["ratio_n"]
        self.lsb = params["tdc_lsb_s"]
        self.window_offset = params.get("tdc_offset_s", 0.0)
        self.gain_scale = int(gain_scale)
        self.n_ref = params["n_ref"] if n_ref is None else n_ref
        self.gain = tdc_gain(self.n_ref)
        self.target = params["target_units"]
        self.t_target = t_target(params, self.n_ref)
        self.controller = controller_of(params) if controller is None else controller
        if self.controller.pi is not None:
            kp, ki = self.controller.pi
            self.kp_shifts = shift_pair(kp, "kp")
            self.ki_shifts = shift_pair(ki, "ki")
        self.inputs = deque([0.0] * len(self.controller.numerator), maxlen=len(self.controller.numerator))
        self.outputs = deque([0.0] * (len(self.controller.denominator) - 1),
                             maxlen=len(self.controller.denominator) - 1)
        self.output = 0.0
        # the PI filter's integrator, or the offset that another controller's output adds to
        self.integrator = min(max(int(round(integ0 * ONE)), 0), INTEGRATOR_MAX)
        self.fine = int(fine0)
        load_delay = int(round(params["delay_cycles"] - 0.5))
        self.pending = deque([self.fine] * load_delay)
        frequency = self.frequency(self.fine)
        self.previous_frequency = frequency
        # DCO cycles still to run at the REF edge before DIV's edge; negative once DIV has passed
        self.remaining = (e0_s + self.t_target) * frequency
        self.ring = rng.random() if rng is not None else 0.0
        self.position = None
        self.clipped = 0
        self.band_moves = 0
        self.hold_at_rail = hold_at_rail
        self.wake = wake
        self.k = 0

    def frequency(self, fine):
        return band_frequency(self.plant, self.band, fine)

    def read_tdc(self, delta):
        """Decoded e of the window |delta| (None for the baseline reading), with the residue carried.

        The gated ring runs for the window plus its own offset, the constant that the TDC bench fits
        to its dithered windows.
        """
        window = abs(delta)
        if window > self.t / 2:
            # the logic samples at T/2, so a longer window is read as half a period
            window = self.t / 2
            self.clipped += 1
        self.ring += max(window + self.window_offset, 0.0) / self.lsb
        position = math.floor(self.ring) % POSITIONS
        previous, self.position = self.position, position
        if previous is None:
            return None
        stages = (position - previous) % POSITIONS
        raw = stages if delta > 0 else -stages
        return (raw * self.gain) >> FRACTION_BITS

    @property
    def boosts(self):
        """Whether the sequences' raised gains apply: they raise the PI filter's shifts."""
        return self.controller.pi is not None

    def restart(self, fine):
        """The filter's state cleared and its output held at FINE, as after a band move."""
        self.integrator = min(max(int(fine) * ONE, 0), INTEGRATOR_MAX)
        self.inputs.extend([0.0] * self.inputs.maxlen)
        self.outputs.extend([0.0] * self.outputs.maxlen)
        self.output = 0.0

    def filter(self, e, kp_boost=0, ki_boost=0):
        """Integer PI on e = (e_err GAIN_SCALE) >> 6, or the general controller.

        I += Ki e and FINE = clamp(round(I + Kp e)), with I saturating on FINE's range.
        """
        if self.controller.pi is None:
            if kp_boost or ki_boost:
                raise ValueError("raised gains apply to the PI filter alone")
            return self.general_filter(e)
        error = ((e - self.target) * self.gain_scale) >> GAIN_SCALE_SHIFT
        a, b = self.kp_shifts
        c, d = self.ki_shifts
        integral = (shifted(error, c) + shifted(error, d)) << ki_boost
        proportional = (shifted(error, a) + shifted(error, b)) << kp_boost
        if self.hold_at_rail:
            code = (self.integrator + proportional + ONE // 2) >> FRACTION_BITS
            if (code < 0 and integral < 0) or (code > FINE_MAX and integral > 0):
                integral = 0
        self.integrator = min(max(self.integrator + integral, 0), INTEGRATOR_MAX)
        return min(max((self.integrator + proportional + ONE // 2) >> FRACTION_BITS, 0), FINE_MAX)

    def general_filter(self, e):
        """y[k] = sum b_i x[k-i] - sum a_j y[k-j] on x = e_err GAIN_SCALE / 64, FINE = clamp(round(offset + y))."""
        self.inputs.appendleft((e - self.target) * self.gain_scale / GAIN_SCALE_UNITY)
        numerator, denominator = self.controller.numerator, self.controller.denominator
        output = sum(b * x for b, x in zip(numerator, self.inputs))
        output -= sum(a * y for a, y in zip(denominator[1:], self.outputs))
        offset = self.integrator / ONE
        self.output = min(max(output, -offset), FINE_MAX - offset)
        self.outputs.appendleft(self.output)
        return self.hold()

    def hold(self):
        if self.controller.pi is None:
            return min(max(math.floor(self.integrator / ONE + self.output + 0.5), 0), FINE_MAX)
        return min(max((self.integrator + ONE // 2) >> FRACTION_BITS, 0), FINE_MAX)

    def preload(self, lsb):
        """Add LSB to the integrator and queue the held code in place of the one just computed."""
        self.integrator = min(max(self.integrator + int(round(lsb * ONE)), 0), INTEGRATOR_MAX)
        if self.pending:
            self.pending[-1] = self.hold()

    def settling(self):
        """The ring's frequency over its own in this cycle, 1 once it has woken."""
        if self.wake is None:
            return 1.0
        start_s, tau_s = self.wake
        return 1.0 - math.exp(-(start_s + (self.k + 0.5) * self.t) / tau_s)

    def step(self, update=True, kp_boost=0, ki_boost=0):
        """One REF cycle; returns (phase error t_DIV - t_REF - t_target in s, e or None, FINE)."""
        self.pending.append(None)
        loaded = self.pending.popleft()
        if loaded is not None:
            self.fine = loaded
        frequency = self.frequency(self.fine) * self.settling()
        if self.remaining >= 0:
            delta = self.remaining / frequency
        else:
            delta = self.remaining / self.previous_frequency

        e = self.read_tdc(delta)
        if e is not None and update:
            code = self.filter(e, kp_boost, ki_boost)
        else:
            code = self.hold()
        self.pending[-1] = code

        self.remaining += self.n - frequency * self.t
        self.previous_frequency = frequency
        self.k += 1
        return delta - self.t_target, e, code


def settle(params, e0_s, cycles, band, fine0, integ0, rng=None, plant=None, baseline=True, gain_scale=GAIN_SCALE_UNITY,
           controller=None):
    """Settling from preset codes with an initial phase error E0_S (s), cycle by cycle.

    The first TDC reading after reset is a baseline and moves nothing, as in the logic; with
    BASELINE false the loop acts on the first window already.
    """
    loop = Loop(params, band, fine0, integ0, e0_s, plant=plant, rng=rng, gain_scale=gain_scale, controller=controller)
    if not baseline:
        loop.position = 0
    errors, fines, decoded = [], [], []
    for _ in range(cycles):
        error, e, code = loop.step()
        errors.append(error)
        fines.append(code)
        decoded.append(0 if e is None else e)
    return Trace(np.array(errors), np.array(fines), np.array(decoded))


def settled_cycle(errors, limit=SETTLE_LIMIT_S, window=SETTLE_WINDOW):
    """First cycle from which the mean |phase error| over the last WINDOW cycles stays within LIMIT.

    Returns the count of cycles up to and including that one, or None when the run never settles.
    """
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size < window:
        return None
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.nonzero(means > limit)[0]
    if outside.size == 0:
        return window
    if outside[-1] == means.size - 1:
        return None
    return int(outside[-1]) + 1 + window


def model_error_pct(model_seq, transistor_seq):
    """rms(model - transistors) / rms(transistors) over the same cycles, in %."""
    model = np.asarray(model_seq, dtype=float)
    reference = np.asarray(transistor_seq, dtype=float)
    if model.ndim != 1 or reference.ndim != 1:
        raise ValueError("phase-error sequences must be one-dimensional")
    if model.size != reference.size:
        raise ValueError(f"sequences differ in length ({model.size} and {reference.size})")
    if model.size == 0:
        raise ValueError("empty sequences")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ValueError("a sequence holds NaN or infinity")
    scale = math.sqrt(np.mean(reference**2))
    if scale == 0:
        raise ValueError("the transistors' sequence is all zero")
    return 100 * math.sqrt(np.mean((model - reference) ** 2)) / scale


# The sequencer raises DIV_RUN on REF edge r and TDC_EN on the falling edge after it. The window
# that REF edge r + 1 opens is the baseline, and that of r + 2 the first reading the filter acts on
# (FINE loads on r + 3). A busy baseline sample is repeated, which moves this one edge later.
ACTING_EDGE_AFTER_RELEASE = 2
AGREEMENT_CYCLES = 40


class Aligned(NamedTuple):
    start: int
    measured_s: np.ndarray
    model_s: np.ndarray
    fine: np.ndarray
    model_error_pct: float


def _edges(values, name, least):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{name}: need at least {least} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edges do not rise in time")
    return edges


def first_acting_edge(ref_edges_s, div_edges_s, release_s, t_target_s):
    """Index, among DIV_EDGES_S, of the DIV edge whose window is the first reading the logic acts on.

    RELEASE_S is when DIV_RUN rises; each DIV edge pairs with the REF edge nearest to it less T_TARGET_S.
    """
    ref = _edges(ref_edges_s, "REF edges", 2)
    div = _edges(div_edges_s, "DIV edges", 1)
    released = np.nonzero(ref <= release_s)[0]
    if released.size == 0:
        raise ValueError("DIV_RUN rises before the first REF edge")
    acting = released[-1] + ACTING_EDGE_AFTER_RELEASE
    if acting >= ref.size:
        raise ValueError("the run ends before the first reading the logic acts on")
    paired = np.array([np.argmin(np.abs(edge - t_target_s - ref)) for edge in div])
    found = np.nonzero(paired == acting)[0]
    if found.size == 0:
        raise ValueError(f"no DIV edge pairs with REF edge {acting}, the first acting reading")
    return int(found[0])


def aligned_response(params, errors_s, band, fine, start, cycles=AGREEMENT_CYCLES, gain_scale=GAIN_SCALE_UNITY):
    """The model's response from the run's first acting reading, aligned with the measured one.

    ERRORS_S are the measured phase errors from the run's first DIV edge and START the index of
    the first reading the logic acts on (first_acting_edge). The model starts there with the same
    phase error, FINE and integrator, and acts on its first reading. Both sequences are returned
    from START on, and model_error_pct is taken over the CYCLES cycles after the start. GAIN_SCALE
    is the logic's error scale during the run.
    """
    measured = np.asarray(errors_s, dtype=float)
    if measured.ndim != 1:
        raise ValueError("phase errors must be one-dimensional")
    if isinstance(start, bool) or int(start) != start or start < 0:
        raise ValueError(f"start must be a cycle index, not {start!r}")
    start = int(start)
    if measured.size < start + cycles + 1:
        raise ValueError(f"{measured.size} cycles measured, {start + cycles + 1} needed from the start")
    if not np.all(np.isfinite(measured)):
        raise ValueError("the measured phase errors hold NaN or infinity")

    measured = measured[start:]
    trace = settle(params, measured[0], measured.size, band, fine, fine, baseline=False, gain_scale=gain_scale)
    after = slice(1, cycles + 1)
    error_pct = model_error_pct(trace.phase_error_s[after], measured[after])
    return Aligned(start, measured, trace.phase_error_s, trace.fine, error_pct)
