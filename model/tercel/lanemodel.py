# ---------------------------------------------------------------------------
# lanemodel.py : peak-distortion model of the eight-bit lane group
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

from . import checks, peak

UI = peak.UI
SKEWS = np.array([-12.0, -8.0, -5.0, -1.0, 2.0, 5.0, 9.0, 12.0]) * 1e-12

# voltage budget: random offsets as root-sum-square, the rest linear
RANDOM_OFFSETS = (15e-3, 10e-3)
LINEAR_ITEMS = (4e-3, 10e-3, 7e-3, 3e-3)
VOLTAGE_ALLOWANCE = math.hypot(*RANDOM_OFFSETS) + sum(LINEAR_ITEMS)

# timing budget
# The lane's slicer clock edges move with the clock line's switching neighbours,
# which neither the phase table (quiet neighbours) nor a clock run's mean edge
# shows. The model's margins take the largest such move of a CK or CKB edge over
# the corners as a line of its own. The transistor lane sees its real edges, so
# its margin, and the model side of the agreement with it, keep the other lines.
TIMING_ALLOWANCE       = peak.TIMING_ALLOWANCE
CLOCK_CROSSTALK        = 1.91e-12
MODEL_TIMING_ALLOWANCE = TIMING_ALLOWANCE + CLOCK_CROSSTALK

# sampling grid of the edge search
SEARCH_STEP = 0.1e-12
# a neighbour with no stated skew is taken at its worst alignment over these phases
WORST_PHASES = 32


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Channel:
    """Responses of one bit to one antipodal symbol, on a time grid relative to the symbol's slot."""
    time: np.ndarray
    pulse: np.ndarray
    asymmetry: np.ndarray
    neighbour_a: np.ndarray
    neighbour_b: np.ndarray
    offset: float = 0.0

    def __post_init__(self):
        self.time = checks.floats("time", self.time, ModelError)
        if self.time.size < 8 or np.any(np.diff(self.time) <= 0):
            raise ModelError("a response needs a rising time axis of at least 8 points")
        for name in ("pulse", "asymmetry", "neighbour_a", "neighbour_b"):
            values = checks.floats(name, getattr(self, name), ModelError)
            if values.size != self.time.size:
                raise ModelError(f"{name} has {values.size} points on a {self.time.size}-point axis")
            setattr(self, name, values)
        if not math.isfinite(self.offset):
            raise ModelError("offset is not finite")

    def spans(self):
        """Symbol offsets whose responses reach any instant inside the grid's own span."""
        reach = int(math.ceil((self.time[-1] - self.time[0]) / UI)) + 2
        return np.arange(-reach, reach + 1)

    def read(self, values, instants):
        return np.interp(instants, self.time, values, left=0.0, right=0.0)

    def worst_levels(self, instants, skew=0.0, neighbour_skews=(0.0, 0.0)):
        return worst_levels(self, instants, skew, neighbour_skews)


@dataclasses.dataclass
class Eye:
    early: float | None
    late: float | None

    @property
    def is_open(self):
        return self.early is not None

    @property
    def width(self):
        return self.late - self.early if self.is_open else 0.0

    @property
    def centre(self):
        return (self.early + self.late) / 2


# ---------------------------------------------------------------------------
# Worst levels
# ---------------------------------------------------------------------------
def crosstalk(channel, values, instants, skew):
    """Largest sum of |response| over the neighbour's symbols, at its skew or, given None, its worst alignment."""
    symbols = channel.spans()
    if skew is not None:
        shifted = instants[:, None] - symbols[None, :] * UI - skew
        return np.abs(channel.read(values, shifted)).sum(axis=1)
    worst = np.zeros(instants.size)
    for phase in np.arange(WORST_PHASES) * UI / WORST_PHASES:
        shifted = instants[:, None] - symbols[None, :] * UI - phase
        worst = np.maximum(worst, np.abs(channel.read(values, shifted)).sum(axis=1))
    return worst


def worst_levels(channel, instants, skew=0.0, neighbour_skews=(0.0, 0.0)):
    """Lowest one and highest zero at each instant, over every pattern of the bit and both neighbours.

    Instants are measured from the slot of the symbol decided, with the bit's own skew added to the data."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    symbols = channel.spans()
    shifted = instants[:, None] - symbols[None, :] * UI - skew
    taps = channel.read(channel.pulse, shifted)
    main = taps[:, symbols == 0][:, 0]
    isi = np.abs(taps[:, symbols != 0]).sum(axis=1)
    shift = channel.read(channel.asymmetry, shifted).sum(axis=1) + channel.offset
    talk = (crosstalk(channel, channel.neighbour_a, instants, neighbour_skews[0])
            + crosstalk(channel, channel.neighbour_b, instants, neighbour_skews[1]))
    return shift + main - isi - talk, shift - main + isi + talk


def margin_curve(channel, instants, skew=0.0, neighbour_skews=(0.0, 0.0), duty_error=0.0):
    """Smaller distance of the worst one and worst zero from the threshold, even and odd slicers together."""
    instants = np.asarray(instants, dtype=float)
    low_one, high_zero = channel.worst_levels(instants, skew, neighbour_skews)
    even = np.minimum(low_one, -high_zero)
    if duty_error == 0.0:
        return even
    low_one, high_zero = channel.worst_levels(instants + duty_error, skew, neighbour_skews)
    return np.minimum(even, np.minimum(low_one, -high_zero))


def eye_height(channel, instant, skew=0.0, neighbour_skews=(0.0, 0.0)):
    low_one, high_zero = channel.worst_levels([instant], skew, neighbour_skews)
    return float(low_one[0] - high_zero[0])


# ---------------------------------------------------------------------------
# Eye edges
# ---------------------------------------------------------------------------
def open_span(instants, margins, near):
    """Open interval of a margin curve that holds near, or else the widest one; None when none is open."""
    is_open = margins > 0
    if not is_open.any():
        return None
    starts = np.flatnonzero(is_open & ~np.concatenate([[False], is_open[:-1]]))
    ends = np.flatnonzero(is_open & ~np.concatenate([is_open[1:], [False]]))

    def edge(inside, outside):
        share = margins[inside] / (margins[inside] - margins[outside])
        return float(instants[inside] + share * (instants[outside] - instants[inside]))

    spans = []
    for first, last in zip(starts, ends):
        early = edge(first, first - 1) if first > 0 else float(instants[first])
        late = edge(last, last + 1) if last < instants.size - 1 else float(instants[last])
        spans.append((early, late))
    for early, late in spans:
        if early <= near <= late:
            return early, late
    return max(spans, key=lambda span: span[1] - span[0])


def eye_edges(channel, near, skew=0.0, neighbour_skews=(0.0, 0.0), duty_error=0.0):
    """Eye of the bit around instant near, both slicers together; an Eye with no edges when closed."""
    step = getattr(channel, "search_step", SEARCH_STEP)
    instants = near + np.arange(-UI, UI + step / 2, step)
    margins = margin_curve(channel, instants, skew, neighbour_skews, duty_error)
    span = open_span(instants, margins, near)
    return Eye(None, None) if span is None else Eye(*span)


# ---------------------------------------------------------------------------
# Lock and margins
# ---------------------------------------------------------------------------
def mm_lock(channel, skew=0.0):
    """Instant where h(-1) equals h(+1), from the slot of the symbol decided."""
    return peak.mm_lock(peak.Pulse(channel.time, channel.pulse, 0.0)) + skew


def timing_margin(eye, instant, allowance=MODEL_TIMING_ALLOWANCE):
    """Distance from instant to the nearer edge less the allowances; None for a closed eye."""
    if not eye.is_open:
        return None
    return min(eye.late - instant, instant - eye.early) - allowance


def voltage_margin(channel, instant, skew=0.0, neighbour_skews=(0.0, 0.0), allowance=VOLTAGE_ALLOWANCE):
    """Nearer worst level's distance from the threshold less the allowances; None for a closed eye."""
    low_one, high_zero = channel.worst_levels([instant], skew, neighbour_skews)
    if low_one[0] <= 0 or high_zero[0] >= 0:
        return None
    return float(min(low_one[0], -high_zero[0])) - allowance


def voltage_allowance(random_offset=None):
    """Allowance of the voltage margin, with a measured random offset in place of the budget's when one is given."""
    if random_offset is None:
        random_offset = math.hypot(*RANDOM_OFFSETS)
    if not math.isfinite(random_offset) or random_offset < 0:
        raise ModelError(f"random offset {random_offset!r} is not a finite extent")
    return random_offset + sum(LINEAR_ITEMS)


def data_level(channel, instant, skew=0.0):
    """Mean slicer input given a one over random data, where sign-sign adaptation settles."""
    symbols = channel.spans()
    shifted = instant - symbols * UI - skew
    return float(channel.read(channel.pulse, instant - skew) + channel.read(channel.asymmetry, shifted).sum()
                 + channel.offset)


def zero_level(channel, instant, skew=0.0):
    """Size of the mean slicer input given a zero over random data, where the error slicer's level settles."""
    symbols = channel.spans()
    shifted = instant - symbols * UI - skew
    return float(channel.read(channel.pulse, instant - skew) - channel.read(channel.asymmetry, shifted).sum()
                 - channel.offset)


def nearest_code(phases, instant, ui=UI):
    """Code whose sampling instant falls nearest instant, modulo one UI."""
    phases = checks.floats("phases", phases, ModelError)
    error = (phases - instant + ui / 2) % ui - ui / 2
    code = int(np.argmin(np.abs(error)))
    return code, float(error[code])


def dac_code(level, thresholds):
    thresholds = checks.floats("thresholds", thresholds, ModelError)
    if np.any(np.diff(thresholds) <= 0):
        raise ModelError("the DAC thresholds do not rise with the code")
    return int(np.argmin(np.abs(thresholds - level)))


# ---------------------------------------------------------------------------
# Eight bits
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class BitResult:
    bit: int
    skew: float
    lock: float
    eye: Eye
    height: float
    timing_margin: float | None
    voltage_margin: float | None
    code: int
    dac: int

    @property
    def lock_from_centre(self):
        return self.lock - self.eye.centre if self.eye.is_open else None


def neighbour_skews(bit, skews=SKEWS):
    """Skews of the two neighbours; an outer neighbour has none and is taken at its worst alignment."""
    below = float(skews[bit - 1]) if bit > 0 else None
    above = float(skews[bit + 1]) if bit < len(skews) - 1 else None
    return below, above


def analyse(channel, phases, thresholds, duty_error, skews=SKEWS, edges=None, random_offset=None, offsets=None):
    """Lock, eye and margins of every bit. The lock and the data level come from the pulse channel, and the eye
    from edges (an EdgeChannel) when it is given. random_offset replaces the budget's random offsets in the
    voltage margin. offsets, one a bit, replace the pulse channel's own offset bit by bit."""
    if offsets is not None:
        offsets = checks.floats("offsets", offsets, ModelError)
        if offsets.size != len(skews) or edges is not None:
            raise ModelError("offsets need one value a bit and the pulse channel alone")
    allowance = voltage_allowance(random_offset)
    results = []
    base = channel
    for bit, skew in enumerate(skews):
        if offsets is not None:
            channel = dataclasses.replace(base, offset=float(offsets[bit]))
        seen = channel if edges is None else edges
        skew = float(skew)
        others = neighbour_skews(bit, skews)
        lock = mm_lock(channel, skew)
        eye = eye_edges(seen, lock, skew, others, duty_error)
        code, _ = nearest_code(phases, lock)
        results.append(BitResult(
            bit=bit, skew=skew, lock=lock, eye=eye,
            height=eye_height(seen, lock, skew, others),
            timing_margin=timing_margin(eye, lock),
            voltage_margin=voltage_margin(seen, lock, skew, others, allowance),
            code=code, dac=dac_code(zero_level(channel, lock, skew), thresholds)))
    return results


def worst(values):
    """Smallest of the values, None when any of them is None (a closed eye)."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    if any(value is None for value in values):
        return None
    return min(values)


# ---------------------------------------------------------------------------
# Edge model
# ---------------------------------------------------------------------------
# Bits before the decided one whose edges are still settling, and bits after it
HISTORY = 10
FUTURE = 2


def transitions(bits, cap):
    """Slot, direction (1 rising), run before and the run before that, both capped, of every transition.

    A run that reaches the start of the bits counts as long."""
    found = []
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        run = 1
        while k - 1 - run >= 0 and bits[k - 1 - run] == bits[k - 1]:
            run += 1
        first = k - run
        prev = 1
        while first - 1 - prev >= 0 and bits[first - 1 - prev] == bits[first - 1]:
            prev += 1
        if first == 0 or first - 1 - prev < 0:
            prev = cap
        if first == 0:
            run = cap
        found.append((k, int(bits[k]), min(run, cap), min(prev, cap)))
    return found


@dataclasses.dataclass
class EdgeChannel:
    """The bit as a sum of its own rising and falling steps, each edge moved by the runs before it.

    rise and fall are the steps from one level to the other on a grid from the transition's slot, normalised
    to 0 and 1. delays maps (direction, run) or (direction, run, run before that) to an edge's delay against a
    long run's edge, direction 1 rising. The neighbours' responses are to a 0-to-1 symbol with the victim's
    levels taken with the neighbours at 0."""
    time: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    high: float
    low: float
    delays: dict
    neighbour_a: np.ndarray
    neighbour_b: np.ndarray
    search_step: float = 0.5e-12

    def __post_init__(self):
        self.time = checks.floats("time", self.time, ModelError)
        if self.time.size < 8 or np.any(np.diff(self.time) <= 0):
            raise ModelError("a response needs a rising time axis of at least 8 points")
        for name in ("rise", "fall", "neighbour_a", "neighbour_b"):
            values = checks.floats(name, getattr(self, name), ModelError)
            if values.size != self.time.size:
                raise ModelError(f"{name} has {values.size} points on a {self.time.size}-point axis")
            setattr(self, name, values)
        if not self.high > self.low:
            raise ModelError("the high level must lie above the low level")
        self.longest = max(key[1] for key in self.delays)
        lengths = range(1, self.longest + 1)
        if all(len(key) == 2 for key in self.delays):
            self.delays = {(direction, run, prev): self.delays.get((direction, run), math.nan)
                           for direction in (0, 1) for run in lengths for prev in lengths}
        for direction in (0, 1):
            for run in lengths:
                for prev in lengths:
                    if not math.isfinite(self.delays.get((direction, run, prev), math.nan)):
                        raise ModelError(f"no delay for direction {direction} after runs {prev} and {run}")
        self.patterns = self.enumerate()

    def enumerate(self):
        """Every pattern of the window, and for each transition its position, direction and delay."""
        size = HISTORY + 1 + FUTURE
        bits = (np.arange(2 ** size)[:, None] >> np.arange(size)[None, :]) & 1
        positions = np.arange(-HISTORY, FUTURE + 1)
        changes = bits[:, 1:] != bits[:, :-1]
        rising = bits[:, 1:] == 1
        # length of the run ending at each bit, and whether it reaches the window's start
        length = np.ones(bits.shape, dtype=int)
        for index in range(1, size):
            length[:, index] = np.where(bits[:, index] == bits[:, index - 1], length[:, index - 1] + 1, 1)
        whole = length == np.arange(1, size + 1)
        capped = np.where(whole, self.longest, np.minimum(length, self.longest))
        table = np.array([[[self.delays.get((direction, run, prev), 0.0) for prev in range(self.longest + 1)]
                           for run in range(self.longest + 1)] for direction in (0, 1)])
        rows = np.arange(bits.shape[0])
        delay = np.zeros(changes.shape)
        for index in range(1, size):
            before = np.maximum(index - 1 - length[:, index - 1], 0)
            prev = np.where(whole[:, index - 1], self.longest, capped[rows, before])
            delay[:, index - 1] = table[rising[:, index - 1].astype(int), capped[:, index - 1], prev]
        return bits, positions, changes, rising, delay

    def waveform(self, times, bits):
        """Victim level at times for bits sent from slot 0, neighbours quiet."""
        times = np.asarray(times, dtype=float)
        swing = self.high - self.low
        level = np.full(times.size, self.low + swing * float(bits[0]))
        for k, direction, run, prev in transitions(bits, self.longest):
            offset = times - k * UI - self.delays[(direction, run, prev)]
            if direction:
                level += swing * np.interp(offset, self.time, self.rise, left=0.0, right=1.0)
            else:
                level -= swing * np.interp(offset, self.time, self.fall, left=0.0, right=1.0)
        return level

    def crossings(self, bits, step=0.25e-12):
        """Mean zero crossing of every (direction, run, run before) transition of bits, after its slot."""
        times = np.arange(-UI, (len(bits) + 1) * UI, step)
        level = self.waveform(times, bits)
        sign = level > 0
        index = np.flatnonzero(sign[:-1] != sign[1:])
        found = times[index] - level[index] * step / (level[index + 1] - level[index])
        moves = transitions(bits, self.longest)
        if found.size != len(moves):
            raise ModelError(f"{found.size} crossings of the edge model for {len(moves)} transitions")
        classes = {}
        for (k, direction, run, prev), crossing in zip(moves, found):
            classes.setdefault((direction, run, prev), []).append(crossing - k * UI)
        return {key: float(np.mean(values)) for key, values in classes.items()}

    def fitted(self, bits, measured, rounds=4):
        """A copy whose delays put the mean crossing of every transition class of bits where measured has it.

        A crossing moves about one for one with its own edge's delay, and a little with the others', so the
        delays are corrected over a few rounds."""
        delays = dict(self.delays)
        fitted = self
        for _ in range(rounds):
            found = fitted.crossings(bits)
            for key, crossing in measured.items():
                delays[key] -= found[key] - crossing
            fitted = dataclasses.replace(self, delays=dict(delays))
        return fitted

    def worst_levels(self, instants, skew=0.0, neighbour_skews=(0.0, 0.0)):
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        bits, positions, changes, rising, delay = self.patterns
        swing = self.high - self.low
        low_one = np.empty(instants.size)
        high_zero = np.empty(instants.size)
        decided = bits[:, HISTORY] == 1
        for number, instant in enumerate(instants):
            level = self.low + swing * bits[:, 0].astype(float)
            for index in range(changes.shape[1]):
                offset = instant - skew - positions[index + 1] * UI - delay[:, index]
                step = np.where(rising[:, index], np.interp(offset, self.time, self.rise, left=0.0, right=1.0),
                                -np.interp(offset, self.time, self.fall, left=0.0, right=1.0))
                level += swing * np.where(changes[:, index], step, 0.0)
            low_one[number] = level[decided].min()
            high_zero[number] = level[~decided].max()
        for values, skew_of in ((self.neighbour_a, neighbour_skews[0]), (self.neighbour_b, neighbour_skews[1])):
            down, up = neighbour_extremes(self.time, values, instants, skew_of)
            low_one += down
            high_zero += up
        return low_one, high_zero


def neighbour_extremes(time, values, instants, skew):
    """Most negative and most positive sums of a neighbour's 0-to-1 responses over its patterns."""
    reach = int(math.ceil((time[-1] - time[0]) / UI)) + 2
    symbols = np.arange(-reach, reach + 1)
    phases = [skew] if skew is not None else np.arange(WORST_PHASES) * UI / WORST_PHASES
    down = np.zeros(instants.size)
    up = np.zeros(instants.size)
    for phase in phases:
        taps = np.interp(instants[:, None] - symbols[None, :] * UI - phase, time, values, left=0.0, right=0.0)
        down = np.minimum(down, np.minimum(taps, 0).sum(axis=1))
        up = np.maximum(up, np.maximum(taps, 0).sum(axis=1))
    return down, up
