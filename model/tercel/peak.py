# ---------------------------------------------------------------------------
# peak.py : peak-distortion eye and Mueller-Muller lock
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

UI = 62.5e-12
# timing allowances of the budget: quantisation, dither, duty cycle, jitter, aperture
TIMING_ALLOWANCE = 2.0e-12 + 4.0e-12 + 1.3e-12 + 2.8e-12 + 3.0e-12


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Pulse:
    """Single-bit response at the slicer input: v = base + sum of bits times pulse."""
    time: np.ndarray
    response: np.ndarray
    base: float

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.response = np.asarray(self.response, dtype=float)
        if self.time.size < 8 or self.time.size != self.response.size:
            raise ModelError("pulse response is empty or its axes differ in length")
        if not np.all(np.isfinite(self.response)) or not np.all(np.diff(self.time) > 0):
            raise ModelError("pulse response holds NaN or a time axis that does not rise")

    def at(self, instants):
        instants = np.asarray(instants, dtype=float)
        return np.interp(instants, self.time, self.response, left=0.0, right=0.0)

    @property
    def peak_time(self):
        return float(self.time[np.argmax(self.response)])


def cursors(pulse, instant, span=(-2, 12), ui=UI):
    """Cursor k is the pulse read k UI after the sampling instant."""
    offsets = np.arange(span[0], span[1] + 1)
    return offsets, pulse.at(instant + offsets * ui)


def worst_levels(pulse, instant, neighbours=(), ui=UI, span=(-2, 12)):
    """Lowest 1 and highest 0 over every pattern, neighbours at their worst alignment."""
    offsets, taps = cursors(pulse, instant, span, ui)
    main = taps[offsets == 0][0]
    others = taps[offsets != 0]
    low_one = pulse.base + main + np.minimum(others, 0).sum()
    high_zero = pulse.base + np.maximum(others, 0).sum()
    for neighbour in neighbours:
        # crosstalk is taken at its worst over the 127 joint states
        phases = np.linspace(0.0, ui, 32, endpoint=False)
        worst_down = worst_up = 0.0
        for phase in phases:
            _, cross = cursors(neighbour, instant + phase, span, ui)
            worst_down = min(worst_down, np.minimum(cross, 0).sum())
            worst_up = max(worst_up, np.maximum(cross, 0).sum())
        low_one += worst_down
        high_zero += worst_up
    return low_one, high_zero


def data_level(pulse, instant, ui=UI, span=(-2, 12)):
    """Mean slicer input over random data given a 1, the level that sign-sign adaptation finds."""
    offsets, taps = cursors(pulse, instant, span, ui)
    return pulse.base + taps[offsets == 0][0] + 0.5 * taps[offsets != 0].sum()


def eye_height(pulse, instant, neighbours=(), ui=UI):
    low_one, high_zero = worst_levels(pulse, instant, neighbours, ui)
    return low_one - high_zero


def mm_lock(pulse, ui=UI):
    """Sampling instant where h(-1) equals h(+1), searched within half a UI of the peak."""
    peak = pulse.peak_time
    instants = np.linspace(peak - ui / 2, peak + ui / 2, 501)
    difference = pulse.at(instants + ui) - pulse.at(instants - ui)
    sign_change = np.nonzero(np.diff(np.sign(difference)) != 0)[0]
    if sign_change.size == 0:
        raise ModelError("h(-1) and h(+1) never cross within half a UI of the peak")
    index = sign_change[np.argmin(np.abs(instants[sign_change] - peak))]
    left, right = instants[index], instants[index + 1]
    d_left, d_right = difference[index], difference[index + 1]
    return float(left - d_left * (right - left) / (d_right - d_left))


def eye_edges(pulse, instant, neighbours=(), threshold=0.0, ui=UI, step=0.25e-12):
    """Earliest and latest sampling offsets around instant at which every pattern decides right."""
    def is_open(offset):
        low_one, high_zero = worst_levels(pulse, instant + offset, neighbours, ui)
        return low_one > threshold and high_zero < threshold

    if not is_open(0.0):
        return 0.0, 0.0
    late = 0.0
    while late < ui and is_open(late + step):
        late += step
    early = 0.0
    while early > -ui and is_open(early - step):
        early -= step
    return early, late


def timing_margin(early, late, allowance=TIMING_ALLOWANCE):
    """Distance from the locked phase to the nearer eye edge, less the budget's allowances."""
    if early > 0 or late < 0:
        raise ModelError("the locked phase lies outside the eye")
    return min(late, -early) - allowance


def choose_code(phase_table, lock_instant, ui=UI):
    """Interpolator code whose slicer clock edge falls nearest the lock, modulo one UI.

    Even and odd slicers fire a half period apart, so either edge serves a bit and the
    code is chosen modulo one UI."""
    codes = np.asarray(sorted(phase_table))
    edges = np.array([phase_table[code] for code in codes])
    error = (edges - lock_instant + ui / 2) % ui - ui / 2
    best = int(np.argmin(np.abs(error)))
    return int(codes[best]), float(error[best])


def dac_code(level, transfer):
    """DAC code whose input-referred threshold is nearest the data level.

    transfer maps code to threshold in volts and must rise with the code."""
    codes = np.asarray(sorted(transfer))
    thresholds = np.array([transfer[code] for code in codes])
    if not np.all(np.diff(thresholds) > 0):
        raise ModelError("DAC transfer is not monotonic")
    return int(codes[np.argmin(np.abs(thresholds - level))])
