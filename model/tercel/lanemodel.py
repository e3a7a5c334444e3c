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
TIMING_ALLOWANCE = peak.TIMING_ALLOWANCE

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
    low_one, high_zero = worst_levels(channel, instants, skew, neighbour_skews)
    even = np.minimum(low_one, -high_zero)
    if duty_error == 0.0:
        return even
    low_one, high_zero = worst_levels(channel, instants + duty_error, skew, neighbour_skews)
    return np.minimum(even, np.minimum(low_one, -high_zero))


def eye_height(channel, instant, skew=0.0, neighbour_skews=(0.0, 0.0)):
    low_one, high_zero = worst_levels(channel, [instant], skew, neighbour_skews)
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
    instants = near + np.arange(-UI, UI + SEARCH_STEP / 2, SEARCH_STEP)
    margins = margin_curve(channel, instants, skew, neighbour_skews, duty_error)
    span = open_span(instants, margins, near)
    return Eye(None, None) if span is None else Eye(*span)


# ---------------------------------------------------------------------------
# Lock and margins
# ---------------------------------------------------------------------------
def mm_lock(channel, skew=0.0):
    """Instant where h(-1) equals h(+1), from the slot of the symbol decided."""
    return peak.mm_lock(peak.Pulse(channel.time, channel.pulse, 0.0)) + skew


def timing_margin(eye, instant, allowance=TIMING_ALLOWANCE):
    """Distance from instant to the nearer edge less the allowances; None for a closed eye."""
    if not eye.is_open:
        return None
    return min(eye.late - instant, instant - eye.early) - allowance


def voltage_margin(channel, instant, skew=0.0, neighbour_skews=(0.0, 0.0), allowance=VOLTAGE_ALLOWANCE):
    """Nearer worst level's distance from the threshold less the allowances; None for a closed eye."""
    low_one, high_zero = worst_levels(channel, [instant], skew, neighbour_skews)
    if low_one[0] <= 0 or high_zero[0] >= 0:
        return None
    return float(min(low_one[0], -high_zero[0])) - allowance


def data_level(channel, instant, skew=0.0):
    """Mean slicer input given a one over random data, where sign-sign adaptation settles."""
    symbols = channel.spans()
    shifted = instant - symbols * UI - skew
    return float(channel.read(channel.pulse, instant - skew) + channel.read(channel.asymmetry, shifted).sum()
                 + channel.offset)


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


def analyse(channel, phases, thresholds, duty_error, skews=SKEWS):
    results = []
    for bit, skew in enumerate(skews):
        skew = float(skew)
        others = neighbour_skews(bit, skews)
        lock = mm_lock(channel, skew)
        eye = eye_edges(channel, lock, skew, others, duty_error)
        code, _ = nearest_code(phases, lock)
        results.append(BitResult(
            bit=bit, skew=skew, lock=lock, eye=eye,
            height=eye_height(channel, lock, skew, others),
            timing_margin=timing_margin(eye, lock),
            voltage_margin=voltage_margin(channel, lock, skew, others),
            code=code, dac=dac_code(data_level(channel, lock, skew), thresholds)))
    return results


def worst(values):
    """Smallest of the values, None when any of them is None (a closed eye)."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    if any(value is None for value in values):
        return None
    return min(values)
