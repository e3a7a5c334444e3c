# ---------------------------------------------------------------------------
# prbs.py : PRBS7 generation, alignment and error counting
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

PERIOD       = 127
SEED_BITS    = 7
MIN_COMPARED = 8
LOCK_LIMIT   = 0.25
ZERO_RUN     = 7


class PrbsError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    errors: int
    compared: int
    shift: int
    runner_up: int | None


@dataclass(frozen=True)
class SelfCheck:
    errors: int
    compared: int
    zero_runs: int


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise PrbsError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise PrbsError(f"{name} must be a non-empty 1-D array of bits")
    if array.dtype.kind not in "biuf":
        raise PrbsError(f"{name} is not numeric ({array.dtype})")
    if not np.all((array == 0) | (array == 1)):
        raise PrbsError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------
def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as uint8 bits, from a Fibonacci register loaded with seed.

    Bit n is the register MSB after n shifts, so bits 0 to 6 are the seed MSB first and bit n = bit n-7 ^ bit n-6.
    """
    count, seed = _integer("count", count), _integer("seed", seed)
    if count < 1:
        raise PrbsError(f"count must be at least 1, got {count}")
    if not 0 < seed < 1 << SEED_BITS:
        raise PrbsError(f"seed must be a nonzero 7-bit value, got {seed:#x}")

    period = np.empty(PERIOD, dtype=np.uint8)
    register = seed
    for n in range(PERIOD):
        period[n] = register >> 6
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
    return np.resize(period, count)


# ---------------------------------------------------------------------------
# Aligned comparison
# ---------------------------------------------------------------------------
def compare(received, sent, max_shift=None):
    """Errors of received[i] against sent[i + shift] at the best shift from 0 to max_shift.

    Every shift is scored over the same leading received bits. The default searches the shifts that keep all of
    received inside sent, but at most one period (0 to 126), because shifts 127 apart tie on a PRBS7 stream.
    """
    received, sent = _bits("received", received), _bits("sent", sent)
    if max_shift is None:
        spare = sent.size - received.size
        max_shift = min(spare, PERIOD - 1) if spare > 0 else PERIOD - 1
    max_shift = _integer("max_shift", max_shift)
    if max_shift < 0:
        raise PrbsError(f"max_shift must not be negative, got {max_shift}")

    compared = min(received.size, sent.size - max_shift)
    if compared < MIN_COMPARED:
        raise PrbsError(f"only {max(compared, 0)} bits would be compared at shift {max_shift}, "
                        f"at least {MIN_COMPARED} are needed")

    head = received[:compared]
    errors = np.array([np.count_nonzero(head != sent[shift:shift + compared]) for shift in range(max_shift + 1)])
    order = np.argsort(errors, kind="stable")
    best = int(order[0])

    # A garbled or inverted stream still has a best shift, so it is refused here to avoid reading it as a count.
    if errors[best] > LOCK_LIMIT * compared:
        raise PrbsError(f"no lock: best shift {best} leaves {errors[best]} errors in {compared} bits")

    runner_up = int(errors[order[1]]) if errors.size > 1 else None
    return Comparison(int(errors[best]), compared, best, runner_up)


# ---------------------------------------------------------------------------
# Self-seeded checker
# ---------------------------------------------------------------------------
def _zero_runs(bits):
    edges = np.diff(np.concatenate(([1], bits, [1])).astype(np.int8))
    starts, ends = np.flatnonzero(edges == -1), np.flatnonzero(edges == 1)
    return int(np.count_nonzero(ends - starts >= ZERO_RUN))


def check_self_seeded(received):
    """Errors after the first seven bits against a PRBS7 register seeded from them.

    Every run of seven or more zeros anywhere in the stream adds one error.
    """
    received = _bits("received", received)
    if received.size < SEED_BITS + MIN_COMPARED:
        raise PrbsError(f"{received.size} bits leave fewer than {MIN_COMPARED} to check after the seed")

    seed = int(received[:SEED_BITS] @ (1 << np.arange(SEED_BITS - 1, -1, -1)))

    # An all-zero seed locks the register at zero and would match a dead line, so zero runs are counted as well.
    expected = prbs7(received.size, seed) if seed else np.zeros_like(received)
    mismatches = int(np.count_nonzero(received[SEED_BITS:] != expected[SEED_BITS:]))
    zero_runs = _zero_runs(received)
    return SelfCheck(mismatches + zero_runs, received.size - SEED_BITS, zero_runs)
