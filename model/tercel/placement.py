# ---------------------------------------------------------------------------
# placement.py : where each phase-detector rule locks against the eye
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import blocks, peak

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
    """Sign-sign Mueller-Muller votes a one, patterns 110 and 011, threshold at the median level."""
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
