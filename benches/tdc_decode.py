"""TDC reading to stage counts, with the same arithmetic as the logic."""

STAGES = 7
PHASES = 2 * STAGES
COUNTER_BITS = 6
MODULUS = PHASES * 2**COUNTER_BITS
RESET_STATE = (0, 1, 0, 1, 0, 1, 0)


class DecodeError(ValueError):
    """A reading that no ring phase or counter value can give."""


def _bits(values, width, what):
    values = tuple(values)
    if len(values) != width or any(bit not in (0, 1) for bit in values):
        raise DecodeError(f"{what} must be {width} bits of 0 or 1, got {values!r}")
    return values


def _flipped(state):
    state = _bits(state, STAGES, "state")
    return [bit ^ reset for bit, reset in zip(state, RESET_STATE)]


def ring_phase(state):
    """Phase p (0..13) of the state s0..s6, read from s1..s6 with s0 only breaking ties.

    s0 is the counted tap, so the count agrees with it even where s1 has already moved. A pattern
    of s1..s6 more than one stage from any phase raises.
    """
    flipped = _flipped(state)
    inner = tuple(flipped[1:])
    if min(sum(a != b for a, b in zip(inner, pattern)) for pattern in THERMOMETERS) > 1:
        raise DecodeError(f"state {tuple(state)} is no phase of the ring")
    counted = flipped[0]
    moved = sum(inner)
    if inner[0] and not inner[-1]:
        return 1 + moved
    if inner[-1] and not inner[0]:
        return PHASES - moved
    if inner[0]:
        return 7 if counted else 8
    return 1 if counted else 0


def ring_state(phase):
    """State s0..s6 after PHASE stage transitions from reset."""
    if not 0 <= phase < PHASES:
        raise DecodeError(f"phase {phase} is outside 0..{PHASES - 1}")
    if phase <= STAGES:
        flipped = [1 if i < phase else 0 for i in range(STAGES)]
    else:
        flipped = [0 if i < phase - STAGES else 1 for i in range(STAGES)]
    return tuple(bit ^ reset for bit, reset in zip(flipped, RESET_STATE))


def _thermometers():
    """Flip patterns of s1..s6 that a ring phase gives."""
    found = set()
    for phase in range(PHASES):
        found.add(tuple(ring_state(phase)[i] ^ RESET_STATE[i] for i in range(1, STAGES)))
    return found


THERMOMETERS = _thermometers()


def counter_value(bits):
    """Counter bits, least significant first, as an integer."""
    bits = _bits(bits, COUNTER_BITS, "counter")
    return sum(bit << k for k, bit in enumerate(bits))


def position(state, count):
    """Cumulative position P modulo 896 from the state and the count of s0's rising edges.

    The count and s0's tap agree, so s0 says which half of the counted cycle the ring is in,
    and the phase is placed in the 14-stage span around that half.
    """
    phase = ring_phase(state)
    counted = _flipped(state)[0]
    cycles = counter_value(count)
    if counted:
        total = PHASES * cycles + (phase + 3) % PHASES - 17
    else:
        total = PHASES * cycles + (phase + 10) % PHASES - 10
    return total % MODULUS


def stage_count(previous, current):
    """Stage transitions D between two positions."""
    for value in (previous, current):
        if not 0 <= value < MODULUS:
            raise DecodeError(f"position {value} is outside 0..{MODULUS - 1}")
    return (current - previous) % MODULUS


def stage_counts(positions):
    """D of each reading after the first, which is the baseline."""
    positions = list(positions)
    if len(positions) < 2:
        raise DecodeError("a baseline and at least one more reading are needed")
    return [stage_count(a, b) for a, b in zip(positions, positions[1:])]


def signed_error(count, sign):
    """e_raw: +D when REF came first (sign 1), else -D."""
    if sign not in (0, 1):
        raise DecodeError(f"sign must be 0 or 1, got {sign!r}")
    return count if sign else -count


def phase_error_units(count, sign, n_ref):
    """Phase error in units of T/1024, scaled as the logic does (gain = floor(2^20 / N_ref))."""
    if n_ref <= 0:
        raise DecodeError(f"N_ref must be positive, got {n_ref}")
    gain = (1 << 20) // int(n_ref)
    return (signed_error(count, sign) * gain) >> 10
