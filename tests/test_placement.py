# ---------------------------------------------------------------------------
# test_placement.py : lock placement of the detector rules
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import peak, placement
from tercel.placement import PlacementError

UI = peak.UI
TIME = np.arange(0.0, 1.2e-9, 0.25e-12)


def gaussian(centre, sigma=18e-12, height=0.2, tail=0.0):
    """A smooth pulse, with an optional exponential tail after its peak."""
    response = height * np.exp(-0.5 * ((TIME - centre) / sigma) ** 2)
    after = TIME > centre
    response[after] += tail * np.exp(-(TIME[after] - centre) / 40e-12) * (1 - np.exp(-(TIME[after] - centre) / 10e-12))
    return peak.Pulse(TIME, response, -height / 2)


# ---------------------------------------------------------------------------
# Symmetric pulse
# ---------------------------------------------------------------------------
def test_symmetric_pulse_locks_at_its_peak():
    pulse = gaussian(300e-12)
    centre, mm, climb = placement.curves(pulse, ())
    assert centre == pytest.approx(300e-12, abs=0.3e-12)
    assert placement.ratio_lock(pulse, centre, 1.0) == pytest.approx(0.0, abs=0.3e-12)
    assert placement.settle(climb) == pytest.approx(0.0, abs=0.5e-12)


def test_offsets_follow_the_pulse_not_the_clock():
    early, late = gaussian(300e-12, tail=0.02), gaussian(305e-12, tail=0.02)
    first, second = placement.curves(early, ()), placement.curves(late, ())
    assert second[0] - first[0] == pytest.approx(5e-12, abs=0.3e-12)
    assert placement.settle(second[2]) == pytest.approx(placement.settle(first[2]), abs=0.3e-12)


# ---------------------------------------------------------------------------
# Direction
# ---------------------------------------------------------------------------
def test_post_cursor_tail_moves_the_mm_lock_late():
    # A tail raises h(+1) above h(-1) at the peak, so the votes ask for a later sample until the two meet.
    pulse = gaussian(300e-12, tail=0.03)
    centre = placement.eye_centre(pulse, ())
    lock = centre + placement.ratio_lock(pulse, centre, 1.0)
    assert lock > pulse.peak_time + 3e-12
    assert peak.mm_lock(pulse) == pytest.approx(lock, abs=0.3e-12)


def test_climb_votes_point_uphill():
    pulse = gaussian(300e-12)
    table = placement.patterns(())
    assert placement.climb_votes(pulse, (), 290e-12, table) > 0.2
    assert placement.climb_votes(pulse, (), 310e-12, table) < -0.2


# ---------------------------------------------------------------------------
# Choice and failures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [(0.0, 1.0), (1.0, 0.0)])
def test_best_single_takes_the_smaller_worst(values):
    offsets = {0.0: [1e-12, -4e-12], 1.0: [2e-12, 2e-12]}
    value, chosen = placement.best_single(lambda value: offsets[value], values)
    assert value == 1.0 and chosen == [2e-12, 2e-12]


def test_a_rule_that_never_locks_is_never_chosen():
    offsets = {0.0: [np.nan, 0.0], 1.0: [5e-12, 5e-12]}
    value, _ = placement.best_single(lambda value: offsets[value], (0.0, 1.0))
    assert value == 1.0


def test_closed_eye_fails():
    flat = peak.Pulse(TIME, np.full(TIME.size, 1e-3), 0.0)
    with pytest.raises(PlacementError):
        placement.eye_centre(flat, ())


def test_garbled_pulse_fails():
    with pytest.raises(peak.ModelError):
        peak.Pulse(TIME, np.full(TIME.size, np.nan), 0.0)


def test_mm_votes_ask_later_while_the_tail_dominates():
    pulse = gaussian(300e-12, tail=0.03)
    table = placement.patterns(())
    assert placement.mm_votes(pulse, (), pulse.peak_time, table) > 0.1
    assert placement.mm_votes(pulse, (), pulse.peak_time + 25e-12, table) < 0
