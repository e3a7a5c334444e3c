# ---------------------------------------------------------------------------
# logic.py : read CMOS logic levels off simulated waveforms
# ---------------------------------------------------------------------------
import numpy as np


class LogicError(ValueError):
    pass


def sample(t, v, instants, vdd, band=0.2):
    """Bits of a CMOS net at the given instants.

    A sample within band*vdd of mid-rail is neither level, so it raises instead of guessing."""
    t, v, instants = (np.asarray(x, dtype=float) for x in (t, v, instants))
    if t.size < 2 or t.size != v.size:
        raise LogicError("waveform is empty or its axes differ in length")
    if not (np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise LogicError("waveform holds NaN or a time axis that does not rise")
    if instants.size == 0:
        raise LogicError("no sampling instants")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise LogicError("a sampling instant lies outside the waveform")
    if not vdd > 0:
        raise LogicError("supply must be positive")
    levels = np.interp(instants, t, v)
    undecided = np.abs(levels - vdd / 2) < band * vdd
    if undecided.any():
        first = int(np.argmax(undecided))
        raise LogicError(f"level {levels[first]:.3f} V at {instants[first] * 1e12:.1f} ps is neither 0 nor 1")
    return (levels > vdd / 2).astype(np.uint8)
