# ---------------------------------------------------------------------------
# words.py : receive stream from slicer outputs and word registers
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

from . import eye, logic, prbs

# a decision is read this long after its clock edge, inside the slicer's hold window
DECISION_DELAY = 90e-12
# word outputs are read this long after a 500 MHz fall, midway between changes
WORD_DELAY = 1e-9
# deserialiser outputs settle within 215 ps of a 2 GHz rise and hold until the next
DES_DELAY = 400e-12
# a copy lags its slicer's record by at most this many decisions
MAX_LAG = 63
# position of a copy whose output is not built in the deck
NOT_HELD = -2


class WordError(ValueError):
    pass


@dataclasses.dataclass
class Stream:
    bits: np.ndarray
    times: np.ndarray
    slicer: np.ndarray


def decisions(t, q, clock, vdd, first, last, delay=DECISION_DELAY):
    """Slicer decisions by the clock edges that made them, over [first, last]."""
    edges = eye.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges >= first) & (edges + delay <= min(last, t[-1]))]
    if edges.size == 0:
        raise WordError("no clock edge inside the window")
    return edges, logic.sample(t, q, edges + delay, vdd)


def merge(per_slicer):
    """One time-ordered stream from the decisions of several slicers."""
    times = np.concatenate([edges for edges, _ in per_slicer])
    bits = np.concatenate([values for _, values in per_slicer])
    slicer = np.concatenate([np.full(len(edges), number) for number, (edges, _) in enumerate(per_slicer)])
    order = np.argsort(times, kind="stable")
    gaps = np.diff(times[order])
    if gaps.size and gaps.min() <= 0:
        raise WordError("two decisions share one instant")
    return Stream(bits[order], times[order], slicer[order])


def read_copies(t, outputs, clock, edge, vdd, first, delay):
    """Decision sequence read off parallel outputs that change on one edge of their clock.

    outputs[position] is the net that holds decision (group size) m + position of group m, or None where
    that output is not built, whose positions read NOT_HELD."""
    if not outputs or all(net is None for net in outputs):
        raise WordError("no outputs to read")
    edges = eye.crossings(t, clock, vdd / 2, edge)
    instants = edges[edges >= first] + delay
    instants = instants[instants <= t[-1]]
    if instants.size == 0:
        raise WordError("no group was complete inside the run")
    sequence = np.full(len(outputs) * instants.size, NOT_HELD, dtype=np.int8)
    for position, net in enumerate(outputs):
        if net is not None:
            sequence[position::len(outputs)] = logic.sample(t, net, instants, vdd)
    return sequence


def word_bits(t, outputs, ck05, vdd, first, delay=WORD_DELAY):
    """Decision sequence of one slicer read off its 16 word outputs.

    outputs[j][k] is output k of the word register behind deserialiser output j,
    and holds decision 16 m + j + 4 k of word m. Words change after a 500 MHz fall.
    A row of None stands for a word register that the deck holds as a pin load."""
    if len(outputs) != 4 or any(row is not None and len(row) != 4 for row in outputs):
        raise WordError("a slicer has 4 x 4 word outputs")
    by_position = [None if outputs[position % 4] is None else outputs[position % 4][position // 4]
                   for position in range(16)]
    return read_copies(t, by_position, ck05, "fall", vdd, first, delay)


def des_bits(t, outputs, ck2, vdd, first, delay=DES_DELAY):
    """Decision sequence of one slicer read off its four deserialiser outputs.

    Output j holds decision 4 m + j of group m, which changes on a 2 GHz rise."""
    if len(outputs) != 4:
        raise WordError("a slicer has 4 deserialiser outputs")
    return read_copies(t, list(outputs), ck2, "rise", vdd, first, delay)


def interleave(sequences, first):
    """One copy of the serial stream from the copies of two slicers, slicer first's bit leading each pair."""
    if len(sequences) != 2:
        raise WordError("a copy comes from exactly two slicers")
    leading, trailing = sequences[first], sequences[1 - first]
    length = min(len(leading), len(trailing))
    merged = np.empty(2 * length, dtype=np.int8)
    merged[0::2] = leading[:length]
    merged[1::2] = trailing[:length]
    return merged


def align_copies(stream, sequences, max_lag=MAX_LAG):
    """Pair order and shift that place both slicers' copies on the merged stream at once.

    Bit 2i of the interleaved copy must land on a decision of the slicer it came from. Every
    layout is scored over the held bits among the same leading bits, and a best layout wrong in
    more than a quarter of them is no alignment."""
    best = None
    for first in (0, 1):
        merged = interleave(sequences, first)
        max_shift = 2 * max_lag + 1
        span = max(min(merged.size, stream.bits.size - max_shift), 0)
        held = merged[:span] >= 0
        compared = int(np.count_nonzero(held))
        if compared < prbs.MIN_COMPARED:
            raise WordError(f"only {compared} copied bits overlap the decisions")
        for shift in range(max_shift + 1):
            if stream.slicer[shift] != first:
                continue
            errors = int(np.count_nonzero(held & (merged[:span] != stream.bits[shift:shift + span])))
            if best is None or errors < best[0]:
                best = (errors, compared, first, shift)
    errors, compared, first, shift = best
    if errors > prbs.LOCK_LIMIT * compared:
        raise WordError(f"the copy aligns nowhere: {errors} of {compared} bits wrong at its best layout")
    return first, shift


def place_copies(stream, sequences, layout=None):
    """The copies of both slicers placed on the merged stream by one layout (pair order, shift).

    Returns the placed bits (-1 where no copy reached, NOT_HELD where the copy reached but holds
    no output for that decision), the layout and the mismatches with the decisions. A given layout is applied as it is, so that a second pair of copies clocked like
    the first is held to the same alignment."""
    first, shift = align_copies(stream, sequences) if layout is None else layout
    if stream.slicer[shift] != first:
        raise WordError(f"position {shift} of the stream is not a decision of slicer {first}")
    merged = interleave(sequences, first)
    length = min(merged.size, stream.bits.size - shift)
    placed = np.full(stream.bits.size, -1, dtype=int)
    placed[shift:shift + length] = merged[:length]
    held = merged[:length] >= 0
    mismatches = int(np.count_nonzero(held & (merged[:length] != stream.bits[shift:shift + length])))
    return placed, (first, shift), mismatches
