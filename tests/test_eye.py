# ---------------------------------------------------------------------------
# test_eye.py : eye height, eye width and crossings
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel.eye import EyeError, EyeWidth, crossings, edge_jitter, eye_height, eye_width

UI   = 62.5e-12
ONE  = 0.12
ZERO = -0.08
PS   = 1e-12

PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def lane(bits, levels=None, skew=0.0):
    # Straight transitions one UI long between bit levels, so every edge of the eye can be found by hand.
    bits = np.asarray(bits)
    values = np.where(bits == 1, ONE, ZERO) if levels is None else np.asarray(levels, dtype=float)
    v = np.concatenate(([ZERO, ZERO], values, [ZERO, ZERO]))
    t = UI * np.arange(v.size)
    return t, v, t[2:-2] + skew, bits


# ---------------------------------------------------------------------------
# Eye height
# ---------------------------------------------------------------------------
def test_height_of_triangle_eye():
    # 5 ps off the nodes the 0.2 V transition has moved 0.016 V on each side
    t, v, instants, bits = lane(PATTERN, skew=5 * PS)
    assert eye_height(t, v, instants, bits) == pytest.approx(0.2 - 2 * 0.016, abs=1e-12)


@pytest.mark.parametrize("low_one_first", [True, False])
def test_height_takes_lowest_one_and_highest_zero(low_one_first):
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    levels = [0.1, -0.1] * 4
    one, zero = (2, 5) if low_one_first else (6, 1)
    levels[one], levels[zero] = 0.03, -0.02
    t, v, instants, bits = lane(bits, levels)
    assert eye_height(t, v, instants, bits) == pytest.approx(0.05, abs=1e-12)


def test_closed_height_is_negative():
    levels = [0.1, -0.1, -0.01, 0.02, 0.1, -0.1]
    t, v, instants, bits = lane([1, 0, 1, 0, 1, 0], levels)
    assert eye_height(t, v, instants, bits) == pytest.approx(-0.03, abs=1e-12)


# ---------------------------------------------------------------------------
# Eye width
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("threshold, left, right", [
    (0.03, -33.125, 23.125),
    (-0.03, -20.625, 10.625),
    (0.0, -30.0, 20.0),
])
def test_width_of_skewed_triangle_eye(threshold, left, right):
    # An open one spans ui (ONE - threshold) / 0.2 V either side of its node and a zero ui (threshold - ZERO) / 0.2 V.
    # The narrower of the two sets the eye, and the 5 ps skew moves both edges left.
    t, v, instants, bits = lane(PATTERN, skew=5 * PS)
    result = eye_width(t, v, instants, bits, UI, threshold=threshold)
    assert result.left == pytest.approx(left * PS, abs=1e-3 * PS)
    assert result.right == pytest.approx(right * PS, abs=1e-3 * PS)
    assert result.width == pytest.approx((right - left) * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("weak", [1, 15])
def test_width_follows_weakest_one_wherever_it_is(weak):
    # An isolated one at 0.04 V crosses zero ui 0.04 / 0.12 from its node
    levels = np.where(np.asarray(PATTERN) == 1, ONE, ZERO)
    levels[weak] = 0.04
    t, v, instants, bits = lane(PATTERN, levels)
    result = eye_width(t, v, instants, bits, UI)
    assert result.width == pytest.approx(2 * UI / 3, abs=1e-3 * PS)
    assert result.left == pytest.approx(-UI / 3, abs=1e-3 * PS)


def test_width_closed_at_centre_is_zero():
    levels = [0.1, -0.1, -0.01, -0.1, 0.1, -0.1]
    t, v, instants, bits = lane([1, 0, 1, 0, 1, 0], levels)
    assert eye_width(t, v, instants, bits, UI) == EyeWidth(0.0, None, None)


def test_width_needs_waveform_around_every_shift():
    t, v, instants, bits = lane(PATTERN)
    with pytest.raises(EyeError, match="outside"):
        eye_width(t[:-2], v[:-2], instants, bits, UI)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
def garble(part):
    t, v, instants, bits = lane(PATTERN)
    if part == "nan":
        v[5] = np.nan
    elif part == "time":
        t[[4, 5]] = t[[5, 4]]
    elif part == "count":
        bits = bits[:-1]
    elif part == "value":
        bits = bits.copy()
        bits[3] = 2
    elif part == "ones":
        bits = np.ones_like(bits)
    elif part == "order":
        instants = instants[::-1]
    elif part == "empty":
        instants, bits = [], []
    elif part == "late":
        instants = instants + 10 * UI
    return t, v, instants, bits


@pytest.mark.parametrize("part", ["nan", "time", "count", "value", "ones", "order", "empty", "late"])
def test_garbled_input_raises(part):
    t, v, instants, bits = garble(part)
    with pytest.raises(EyeError):
        eye_height(t, v, instants, bits)
    with pytest.raises(EyeError):
        eye_width(t, v, instants, bits, UI)


@pytest.mark.parametrize("ui, step", [(0.0, 0.25 * PS), (UI, -1.0), (UI, 2 * UI), (np.nan, 0.25 * PS)])
def test_bad_window_raises(ui, step):
    t, v, instants, bits = lane(PATTERN)
    with pytest.raises(EyeError):
        eye_width(t, v, instants, bits, ui, step=step)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_crossings_of_ramps():
    t = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx(np.array([2.5, 22.5]) * PS, abs=1e-3 * PS)
    assert crossings(t, v, 0.25, "fall") == pytest.approx(np.array([17.5, 37.5]) * PS, abs=1e-3 * PS)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0]) * PS
    v = np.array([-1.0, 0.0, 1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1.0 * PS], abs=1e-3 * PS)
    assert crossings(t, v, 0.0, "fall").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "both"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([], [], "rise"),
])
def test_crossings_garbled_input_raises(t, v, edge):
    with pytest.raises(EyeError):
        crossings(t, v, 0.5, edge)


def test_edge_jitter_of_a_known_wobble():
    period = 125e-12
    edges = np.arange(40) * period + 1e-9
    wobble = np.where(np.arange(40) % 2 == 0, 1.5e-12, -1.5e-12)
    assert edge_jitter(edges) == pytest.approx(0.0, abs=1e-15)
    assert edge_jitter(edges + wobble) == pytest.approx(3e-12, rel=0.05)
    assert edge_jitter(edges + 2 * wobble) == pytest.approx(6e-12, rel=0.05)


def test_edge_jitter_refuses_few_or_unordered_edges():
    with pytest.raises(EyeError):
        edge_jitter([0.0, 1.0, 2.0])
    with pytest.raises(EyeError):
        edge_jitter(np.arange(10.0)[::-1])
