# ---------------------------------------------------------------------------
# checks.py : input checks shared by the measurements
# ---------------------------------------------------------------------------
import numpy as np


def floats(name, values, error):
    """values as a non-empty, finite 1-D float array, else the caller's error."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not numeric") from cause
    if array.ndim != 1 or array.size == 0:
        raise error(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds NaN or infinite values")
    return array
