# ---------------------------------------------------------------------------
# placement.py : where each phase-detector rule locks against the eye
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import blocks, link, peak, prbs

UI = peak.UI
SPAN = (-2, 12)
PATTERNS = 4000
NOISE = 1.0e-3
SEED = 11
CODE_STEP = 2.0e-12
GRID = np.arange(-30e-12, 30.001e-12, 0.25e-12)


class PlacementError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Samples of a one
# ---------------------------------------------------------------------------
def ones(pulse, neighbours, instant, bits):
    """Slicer input at instant for each pattern row with d[k] = 1, bits[:, j] sent j + SPAN[0] UI earlier."""
    offsets = np.arange(SPAN[0], SPAN[1] + 1)
    taps = pulse.at(instant + offsets * UI)
    victim = bits[:, :offsets.size].copy()
    victim[:, offsets == 0] = 1
    level = pulse.base + victim @ taps
    for number, neighbour in enumerate(neighbours):
        columns = bits[:, offsets.size * (number + 1):offsets.size * (number + 2)]
        level = level + columns @ neighbour.at(instant + offsets * UI)
    return level


def patterns(neighbours, count=PATTERNS, seed=SEED):
    """Random bits of the victim and each neighbour, and the noise of each pattern."""
    rng = np.random.default_rng(seed)
    width = (SPAN[1] - SPAN[0] + 1) * (1 + len(neighbours))
    bits = rng.integers(0, 2, (count, width)).astype(float)
    noise = rng.normal(0.0, NOISE, count)
    return bits, noise


def samples(pulse, neighbours, instant, table):
    bits, noise = table
    return ones(pulse, neighbours, instant, bits) + noise


# ---------------------------------------------------------------------------
# Vote curves, positive asking for a later sample
# ---------------------------------------------------------------------------
def mm_votes(pulse, neighbours, instant, table):
    """Sign-sign Mueller-Muller votes a zero, patterns 100 and 001, threshold at the median level.

    A zero's level is a one's less the main cursor, which the median threshold takes out, so the ones' samples
    serve unchanged."""
    bits, _ = table
    level = samples(pulse, neighbours, instant, table)
    above = np.sign(level - np.median(level))
    earlier, later = bits[:, 1 - SPAN[0]], bits[:, -1 - SPAN[0]]
    votes = above[(earlier == 1) & (later == 0)].sum() - above[(earlier == 0) & (later == 1)].sum()
    return votes / bits.shape[0]


def climb_votes(pulse, neighbours, instant, table, step=CODE_STEP):
    """Level-climb votes a one: code c + 1 against code c, threshold at the median of both."""
    early = samples(pulse, neighbours, instant - step / 2, table)
    late = samples(pulse, neighbours, instant + step / 2, table)
    threshold = np.median(np.concatenate([early, late]))
    return (np.sign(late - threshold).sum() - np.sign(early - threshold).sum()) / early.size


def settle(curve, bias=0.0):
    """Offset where curve + bias falls through zero, nearest the middle of GRID."""
    values = np.asarray(curve) + bias
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        return np.nan
    index = falls[np.argmin(np.abs(GRID[falls]))]
    left, right = values[index], values[index + 1]
    return float(GRID[index] + (GRID[index + 1] - GRID[index]) * left / (left - right))


def ratio_lock(pulse, centre, rho):
    """Offset from centre where h(-1) = rho h(+1), nearest the centre."""
    instants = centre + GRID
    difference = rho * pulse.at(instants + UI) - pulse.at(instants - UI)
    return settle(difference)


# ---------------------------------------------------------------------------
# Placement of every rule at one corner
# ---------------------------------------------------------------------------
def eye_centre(pulse, neighbours):
    start = pulse.peak_time
    early, late = peak.eye_edges(pulse, start, neighbours)
    if late <= early:
        raise PlacementError("the eye is closed at the pulse peak")
    return start + (early + late) / 2


def curves(pulse, neighbours):
    centre = eye_centre(pulse, neighbours)
    table = patterns(neighbours)
    mm = [mm_votes(pulse, neighbours, centre + offset, table) for offset in GRID]
    climb = [climb_votes(pulse, neighbours, centre + offset, table) for offset in GRID]
    return centre, np.array(mm), np.array(climb)


def best_single(offsets_of, values):
    """Register value whose worst offset over the corners is smallest, and those offsets."""
    best = None
    for value in values:
        offsets = offsets_of(value)
        worst = np.inf if np.any(np.isnan(offsets)) else np.max(np.abs(offsets))
        if best is None or worst < best[0]:
            best = (worst, value, offsets)
    return best[1], best[2]


def table_of_rules(corner_pulses):
    """Offsets from the eye's centre in seconds, by rule and corner, for pulses given as {corner: (pulse, nbrs)}."""
    names = list(corner_pulses)
    found = {name: curves(*corner_pulses[name]) for name in names}
    pulses = {name: corner_pulses[name][0] for name in names}
    rows = {}
    rows["mm"] = [settle(found[name][1]) for name in names]
    rho, offsets = best_single(lambda rho: [ratio_lock(pulses[name], found[name][0], rho) for name in names],
                               np.arange(0.0, 4.001, 0.05))
    rows[f"mm_ratio_{rho:.2f}"] = offsets
    bias, offsets = best_single(lambda bias: [settle(found[name][1], bias) for name in names],
                                np.arange(-0.25, 0.2501, 0.005))
    rows[f"mm_bias_{bias:+.3f}"] = offsets
    rows["climb"] = [settle(found[name][2]) for name in names]
    bias, offsets = best_single(lambda bias: [settle(found[name][2], bias) for name in names],
                                np.arange(-0.25, 0.2501, 0.005))
    rows[f"climb_bias_{bias:+.3f}"] = offsets
    rows["level_peak"] = [level_peak(pulses[name], corner_pulses[name][1], found[name][0]) for name in names]
    return names, rows


def level_peak(pulse, neighbours, centre):
    levels = [peak.data_level(pulse, centre + offset) for offset in GRID]
    return float(GRID[int(np.argmax(levels))])


# ---------------------------------------------------------------------------
# Eye of a model case, as the logic's sampler sees it
# ---------------------------------------------------------------------------
EYE_STEP = 0.25e-12
# margins below this are rounding residue of the sums, not an open eye
OPEN_V = 1e-9


def case_margins(case, instants, streams):
    """Worst signed data margin in volts of each bit at each of its even-slicer instants (bits x instants).

    Each instant's even decisions and the odd ones one UI plus the duty error later are read over two periods of
    the streams, noise free, and each is signed by the symbol whose pulse peaks nearest it."""
    ui = case["ui_s"]
    table = link.TapTable(case, streams)
    slots = np.arange(2 * table.period)
    late = slots * ui + np.where(slots % 2 == 1, case["duty_error_s"], 0.0)
    peaks = np.array([entry["t0_s"] + np.argmax(entry["pulse_v"]) * case["dt_s"] for entry in case["bits"]])
    peaks = peaks + case["skew"]
    instants = np.asarray(instants, dtype=float)
    worst = np.empty(instants.shape)
    for index in range(instants.shape[1]):
        times = instants[:, index, None] + late[None, :]
        volts = table.volts(case, times)
        symbol = np.rint((times - peaks[:, None]) / ui).astype(np.int64)
        worst[:, index] = (volts * link.symbols(np.asarray(streams), symbol)).min(axis=1)
    return worst


def case_eyes(case, seeds, step=EYE_STEP):
    """Early edge, late edge and centre in seconds of each bit's eye in a case, on the phase table's time axis.

    The eye is the span about the pulse's peak where every decision of the case's own PRBS7 streams, with both
    neighbours, is right without noise. A bit whose eye is shut, or whose stream never changes, gives NaN."""
    case = link.validate(case)
    ui = case["ui_s"]
    streams = np.array([prbs.prbs7(prbs.PERIOD, seed) if seed else np.zeros(prbs.PERIOD, dtype=np.uint8)
                        for seed in seeds])
    peaks = np.array([entry["t0_s"] + np.argmax(entry["pulse_v"]) * case["dt_s"] for entry in case["bits"]])
    peaks = peaks + case["skew"]
    offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    margins = case_margins(case, peaks[:, None] + offsets[None, :], streams) - OPEN_V
    eyes = []
    for bit in range(link.BITS):
        instants = peaks[bit] + offsets
        margin = margins[bit]
        open_ = margin > 0
        if streams[bit].min() == streams[bit].max() or not open_.any():
            eyes.append((np.nan, np.nan, np.nan))
            continue
        # the open span nearest the peak, its edges interpolated where the margin crosses zero
        middle = int(np.argmin(np.where(open_, np.abs(offsets), np.inf)))
        low, high = middle, middle
        while low > 0 and open_[low - 1]:
            low -= 1
        while high < offsets.size - 1 and open_[high + 1]:
            high += 1
        if low == 0 or high == offsets.size - 1:
            raise PlacementError(f"bit {bit}: the eye reaches the end of the search span")
        early = instants[low - 1] + step * margin[low - 1] / (margin[low - 1] - margin[low])
        late = instants[high] + step * margin[high] / (margin[high] - margin[high + 1])
        eyes.append((early, late, (early + late) / 2))
    return eyes


def from_centre(instant, centre, ui):
    """Signed distance of a sampling instant from an eye centre, taken modulo one UI, positive when late."""
    return (instant - centre + ui / 2) % ui - ui / 2


def midpoint_error(phases, ui, lengths):
    """Worst distance in seconds of the midpoint code of any run of the given lengths from the midpoint of its ends
    in time, over every position around the table.

    The lengths are those of the open runs that the scan found. The table spans two UIs, so a run that crosses the
    wrap continues two UIs later. A midpoint between two codes is read halfway between them."""
    phases = np.asarray(phases, dtype=float)
    codes = phases.size
    lengths = sorted(set(run_lengths(lengths)))
    if codes < max(lengths) + 1 or not np.all(np.isfinite(phases)):
        raise PlacementError("the phase table is too short or holds NaN")

    def instant(code):
        return phases[code % codes] + (code // codes) * 2 * ui

    worst = 0.0
    for first in range(codes):
        for length in lengths:
            last = first + length - 1
            middle = (first + last) / 2
            below = int(np.floor(middle))
            code_time = (instant(below) + instant(int(np.ceil(middle)))) / 2
            error = code_time - (instant(first) + instant(last)) / 2
            if abs(error) > abs(worst):
                worst = error
    return worst


def run_lengths(lengths):
    """Open-run lengths in codes as a list of ints, refusing an empty list and any length outside 2 to 63."""
    found = list(lengths)
    if not found:
        raise PlacementError("no open run was found, so there is no run length to take the midpoint error at")
    for length in found:
        if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or not 2 <= length < link.CODES:
            raise PlacementError(f"open run length {length!r} is not a whole number of 2 to {link.CODES - 1} codes")
    return [int(length) for length in found]


# ---------------------------------------------------------------------------
# Mueller-Muller vote against code, as the logic counts it
# ---------------------------------------------------------------------------
SWEEP_OFFSETS = tuple(range(-4, 5))
UPDATE_WORDS = 8


def mm_word_votes(data, error):
    """Sign-sign votes of a run of decisions on d[k] = 0: pattern 100 votes e[k], pattern 001 votes its inverse,
    +1 for later."""
    data, error = np.asarray(data, dtype=int), np.asarray(error, dtype=int)
    before, centre, after = data[:-2], data[1:-1], data[2:]
    sign = 2 * error[1:-1] - 1
    pattern_100 = (before == 1) & (centre == 0) & (after == 0)
    pattern_001 = (before == 0) & (centre == 0) & (after == 1)
    return int(sign[pattern_100].sum() - sign[pattern_001].sum())


def vote_curve(case, codes, dacs, seeds, offsets=SWEEP_OFFSETS, words=64, seed=5):
    """Each bit's mean votes an 8-word update at its code plus each offset, with its DAC code held (bits x offsets)."""
    case = link.validate(case)
    streams = [prbs.prbs7(prbs.PERIOD, value) if value else np.zeros(prbs.PERIOD, dtype=np.uint8) for value in seeds]
    sampler = link.Link(case, streams, seed=seed)
    curve = np.zeros((link.BITS, len(offsets)))
    for column, offset in enumerate(offsets):
        placed = [(code + offset) % link.CODES for code in codes]
        sampler.start(placed)
        data, error = [], []
        for word in range(words):
            bits, above, _ = sampler.word(word, placed, dacs)
            data.append(bits)
            error.append(above)
        data, error = np.concatenate(data, axis=1), np.concatenate(error, axis=1)
        for bit in range(link.BITS):
            curve[bit, column] = mm_word_votes(data[bit], error[bit]) * UPDATE_WORDS / words
    return curve


def vote_slope(curve, offsets=SWEEP_OFFSETS):
    """Sum of offset times votes, the quantity the logic compares with TRACK, for each row of a vote curve."""
    return np.asarray(curve) @ np.asarray(offsets, dtype=float)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock placement of each detector rule from lane pulse runs.")
    parser.add_argument("folders", nargs="+", help="run folders CORNER=PATH, each holding pulse/pulse.raw")
    args = parser.parse_args(argv)

    # each victim pulse is a 1 among 0s, twice the response to one symbol
    corner_pulses = {}
    for entry in args.folders:
        corner, _, path = entry.partition("=")
        if not path:
            raise PlacementError(f"{entry!r} is not CORNER=PATH")
        found = blocks.pulses(blocks.Runner(corner, path, reuse=True), 0.7)
        victim = peak.Pulse(found.time, 2 * found.pulse, found.low)
        neighbours = tuple(peak.Pulse(found.time, values, found.low)
                           for values in (found.neighbour_a, found.neighbour_b))
        corner_pulses[corner] = (victim, neighbours)
    names, rows = table_of_rules(corner_pulses)
    for rule, offsets in rows.items():
        for name, offset in zip(names, offsets):
            print(f"placement_{rule}_{name}_ps = {offset * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlacementError, blocks.BlockError, peak.ModelError, OSError) as error:
        print(f"placement failed: {error}", file=sys.stderr)
        sys.exit(1)
