# ---------------------------------------------------------------------------
# eye.py : eye height, eye width and level crossings
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import checks


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class EyeWidth:
    width: float
    left: float | None
    right: float | None


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _floats(name, values):
    return checks.floats(name, values, EyeError)


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number) or (positive and number <= 0):
        raise EyeError(f"{name} must be finite{' and positive' if positive else ''}, got {value!r}")
    return number


def _waveform(t, v):
    t, v = _floats("t", t), _floats("v", v)
    if t.size < 2:
        raise EyeError("a waveform needs at least two time points")
    if v.shape != t.shape:
        raise EyeError(f"t has {t.size} points and v has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise EyeError("t does not rise strictly")
    return t, v


def _sampling(instants, bits):
    instants = _floats("instants", instants)
    bits = np.asarray(bits)
    if bits.shape != instants.shape:
        raise EyeError(f"{instants.size} sampling instants for {bits.size} bits")
    if bits.dtype.kind not in "biuf" or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits hold values other than 0 and 1")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise EyeError("an eye needs both ones and zeros among the bits")
    if np.any(np.diff(instants) <= 0):
        raise EyeError("sampling instants do not rise strictly")
    return instants, bits.astype(np.uint8)


def _sample(t, v, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise EyeError(f"sampling from {times.min():.4g} s to {times.max():.4g} s falls outside "
                       f"the waveform ({t[0]:.4g} s to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


# ---------------------------------------------------------------------------
# Eye height
# ---------------------------------------------------------------------------
def eye_height(t, v, instants, bits):
    """Lowest one less highest zero at the sampling instants, in volts (negative when closed)."""
    t, v = _waveform(t, v)
    instants, bits = _sampling(instants, bits)
    levels = _sample(t, v, instants)
    return float(levels[bits == 1].min() - levels[bits == 0].max())


# ---------------------------------------------------------------------------
# Eye width
# ---------------------------------------------------------------------------
def _edge(offsets, margin, open_index, closed_index):
    share = margin[open_index] / (margin[open_index] - margin[closed_index])
    return float(offsets[open_index] + share * (offsets[closed_index] - offsets[open_index]))


def eye_width(t, v, instants, bits, ui, step=0.25e-12, threshold=0.0):
    """Open span around the instants, found by shifting every instant by the same offset within +-ui.

    The eye is open at an offset when every one is above threshold and every zero below it. Each edge is placed by
    linear interpolation of the worst margin between the last open and first closed offset. A span still open at
    +-ui is cut there.
    """
    t, v = _waveform(t, v)
    instants, bits = _sampling(instants, bits)
    ui, step = _scalar("ui", ui, positive=True), _scalar("step", step, positive=True)
    threshold = _scalar("threshold", threshold)
    if step > ui:
        raise EyeError(f"step {step:.4g} s is longer than ui {ui:.4g} s")

    count = int(np.floor(ui / step + 1e-9))
    offsets = step * np.arange(-count, count + 1)
    levels = _sample(t, v, instants[np.newaxis, :] + offsets[:, np.newaxis])
    sign = np.where(bits == 1, 1.0, -1.0)
    margin = (sign * (levels - threshold)).min(axis=1)

    centre = count
    if margin[centre] <= 0:
        return EyeWidth(0.0, None, None)

    closed = np.flatnonzero(margin <= 0)
    before, after = closed[closed < centre], closed[closed > centre]
    left = _edge(offsets, margin, before[-1] + 1, before[-1]) if before.size else float(offsets[0])
    right = _edge(offsets, margin, after[0] - 1, after[0]) if after.size else float(offsets[-1])
    return EyeWidth(right - left, left, right)


# ---------------------------------------------------------------------------
# Level crossings
# ---------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where v passes level upward (rise) or downward (fall), interpolated linearly."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise EyeError(f"edge must be 'rise' or 'fall', got {edge!r}")

    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def edge_jitter(edges):
    """Peak-to-peak spread of clock edges about their best-fit uniform grid, in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8 or not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise EyeError("jitter needs at least 8 rising, finite edges")
    count = np.arange(edges.size)
    residual = edges - np.polyval(np.polyfit(count, edges, 1), count)
    return float(residual.max() - residual.min())
