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

    outputs[position] is the net that holds decision (group size) m + position of group m."""
    if not outputs:
        raise WordError("no outputs to read")
    edges = eye.crossings(t, clock, vdd / 2, edge)
    instants = edges[edges >= first] + delay
    instants = instants[instants <= t[-1]]
    if instants.size == 0:
        raise WordError("no group was complete inside the run")
    sequence = np.zeros(len(outputs) * instants.size, dtype=np.uint8)
    for position, net in enumerate(outputs):
        sequence[position::len(outputs)] = logic.sample(t, net, instants, vdd)
    return sequence


def word_bits(t, outputs, ck05, vdd, first, delay=WORD_DELAY):
    """Decision sequence of one slicer read off its 16 word outputs.

    outputs[j][k] is output k of the word register behind deserialiser output j,
    and holds decision 16 m + j + 4 k of word m. Words change after a 500 MHz fall."""
    if len(outputs) != 4 or any(len(row) != 4 for row in outputs):
        raise WordError("a slicer has 4 x 4 word outputs")
    by_position = [outputs[position % 4][position // 4] for position in range(16)]
    return read_copies(t, by_position, ck05, "fall", vdd, first, delay)


def des_bits(t, outputs, ck2, vdd, first, delay=DES_DELAY):
    """Decision sequence of one slicer read off its four deserialiser outputs.

    Output j holds decision 4 m + j of group m, which changes on a 2 GHz rise."""
    if len(outputs) != 4:
        raise WordError("a slicer has 4 deserialiser outputs")
    return read_copies(t, list(outputs), ck2, "rise", vdd, first, delay)


def place_words(stream, word_sequences):
    """The merged slicer stream with each decision replaced by its copy from the word registers.

    Each slicer's word sequence is aligned to that slicer's own decisions, which start
    earlier. Returns the word stream over the longest span that every slicer filled,
    the position of its first bit in the merged stream, and the mismatches between
    words and decisions found while aligning."""
    placed = np.full(stream.bits.size, -1, dtype=int)
    mismatches = 0
    for number, sequence in enumerate(word_sequences):
        positions = np.nonzero(stream.slicer == number)[0]
        own = stream.bits[positions]
        alignment = prbs.compare(sequence, own, max_shift=min(MAX_LAG, own.size - 8))
        targets = np.arange(sequence.size) + alignment.shift
        inside = targets < positions.size
        mismatches += int(np.count_nonzero(sequence[inside] != own[targets[inside]]))
        placed[positions[targets[inside]]] = sequence[inside]
    filled = placed >= 0
    best_start, best_length, start = 0, 0, None
    for position, full in enumerate(np.append(filled, False)):
        if full and start is None:
            start = position
        elif not full and start is not None:
            if position - start > best_length:
                best_start, best_length = start, position - start
            start = None
    if best_length == 0:
        raise WordError("no decision was carried to the words")
    return placed[best_start:best_start + best_length].astype(np.uint8), best_start, mismatches
