# ---------------------------------------------------------------------------
# picode.py : interpolator code map, thermometer and sign lines
# ---------------------------------------------------------------------------
import math

CODES = 64
UNITS = 16
LINES = UNITS + 2


def code_lines(code):
    """Register lines of one code: (therm list of 16, si, sq), signs 1 for plus.

    At the four corner codes (0, 16, 32, 48) one phase has no weight, and the
    map gives its sign for the quadrant being entered.
    """
    if not isinstance(code, int) or isinstance(code, bool):
        raise TypeError(f"code must be an int, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    quadrant, step = divmod(code, UNITS)
    count = step if quadrant in (0, 2) else UNITS - step
    si = 1 if quadrant in (0, 3) else 0
    sq = 1 if quadrant in (0, 1) else 0
    therm = [1 if unit < count else 0 for unit in range(UNITS)]
    return therm, si, sq


def weights(therm, si, sq):
    """Signed I and Q weights of a set of lines (t high moves a unit to Q)."""
    if len(therm) != UNITS:
        raise ValueError(f"{len(therm)} thermometer lines, expected {UNITS}")
    q_units = sum(therm)
    i_weight = (UNITS - q_units) * (1 if si else -1)
    q_weight = q_units * (1 if sq else -1)
    return i_weight, q_weight


def phase_deg(therm, si, sq):
    """Ideal output phase in degrees, 0 to 360, growing as Q lags I."""
    i_weight, q_weight = weights(therm, si, sq)
    return math.degrees(math.atan2(q_weight, i_weight)) % 360.0


def state(code):
    """The 18 register lines of a code as a tuple: t0..t15, si, sq."""
    therm, si, sq = code_lines(code)
    return tuple(therm) + (si, sq)


def step_states(code, direction):
    """Register writes that take the lines from code to its neighbour.

    A corner step is two writes: the thermometer line first, then the sign of
    the phase whose weight has just reached zero (or the reverse going down),
    so every write changes one line and no sign flips while it carries current.
    """
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    here, there = state(code), state((code + direction) % CODES)
    changed = [index for index in range(LINES) if here[index] != there[index]]
    therm_lines = [index for index in changed if index < UNITS]
    sign_lines = [index for index in changed if index >= UNITS]
    if len(therm_lines) != 1 or len(sign_lines) > 1:
        raise AssertionError(f"code {code} to {there}: lines {changed} change")
    writes = []
    current = list(here)
    order = therm_lines + sign_lines
    if sign_lines:
        # the sign may only move where its own weight is zero
        i_weight, q_weight = weights(current[:UNITS], current[UNITS], current[UNITS + 1])
        sign_free = (sign_lines[0] == UNITS and i_weight == 0) or \
                    (sign_lines[0] == UNITS + 1 and q_weight == 0)
        if sign_free:
            order = sign_lines + therm_lines
    for index in order:
        current[index] = there[index]
        writes.append(tuple(current))
    return writes


def sweep(start=0, steps=CODES):
    """Register states for steps codes upward from start, start included."""
    states = [state(start)]
    for offset in range(steps):
        states.extend(step_states((start + offset) % CODES, 1))
    return states
