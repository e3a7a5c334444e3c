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


# ---------------------------------------------------------------------------
# Eye of a model case and the phase table's midpoint error
# ---------------------------------------------------------------------------
CASE_DT = 0.5e-12
SEEDS = (0x7F, 0x35, 0x5A, 0x1B, 0x66, 0x4C, 0x2D, 0x71)


def triangle_case(half_width=20e-12, skews=None, duty=0.0, peak=100e-12):
    """A case whose pulse is a triangle about peak, narrower than a UI, so the eye is the triangle's base."""
    t0 = -4 * UI
    time = t0 + np.arange(int(round(24 * UI / CASE_DT))) * CASE_DT
    pulse = list(np.clip(0.1 * (1 - np.abs(time - peak) / half_width), 0, None))
    zero = [0.0] * len(pulse)
    skews = skews or [0.0] * 8
    return {"format": "tercel-case-1", "generator": "tests/test_placement.py", "corner": "tt", "ui_s": UI,
            "dt_s": CASE_DT, "phase_s": [code * 2 * UI / 64 for code in range(64)], "duty_error_s": duty,
            "dac_v": [0.002 * code for code in range(64)], "noise_v_rms": 0.0, "jitter_s_rms": 0.0,
            "bits": [{"skew_s": skews[bit], "t0_s": t0, "pulse_v": pulse, "asym_v": zero, "xtalk_a_v": zero,
                      "xtalk_b_v": zero, "offset_v": 0.0} for bit in range(8)]}


def test_case_eye_is_the_triangle_base():
    early, late, centre = placement.case_eyes(triangle_case(), SEEDS)[0]
    assert early == pytest.approx(80e-12, abs=0.3e-12)
    assert late == pytest.approx(120e-12, abs=0.3e-12)
    assert centre == pytest.approx(100e-12, abs=0.2e-12)


@pytest.mark.parametrize("skew", [-9e-12, 12e-12])
def test_case_eye_follows_each_bits_skew(skew):
    eyes = placement.case_eyes(triangle_case(skews=[0.0, skew] + [0.0] * 6), SEEDS)
    assert eyes[1][2] - eyes[0][2] == pytest.approx(skew, abs=0.3e-12)


@pytest.mark.parametrize("duty", [-6e-12, 6e-12])
def test_duty_error_moves_the_centre_by_half_against_it(duty):
    # the odd slicer samples one UI plus the duty error after the even one, so the joint eye loses the far side
    centre = placement.case_eyes(triangle_case(duty=duty), SEEDS)[0][2]
    assert centre == pytest.approx(100e-12 - duty / 2, abs=0.3e-12)


def test_dead_bit_has_a_shut_eye_and_a_live_one_does_not():
    eyes = placement.case_eyes(triangle_case(), (0,) + SEEDS[1:])
    assert np.isnan(eyes[0][2])
    assert not np.isnan(eyes[1][2])


@pytest.mark.parametrize("instant, expected", [(103e-12, 3e-12), (97e-12, -3e-12), (103e-12 + UI, 3e-12),
                                               (97e-12 - 2 * UI, -3e-12)])
def test_distance_from_centre_is_taken_modulo_a_ui(instant, expected):
    assert placement.from_centre(instant, 100e-12, UI) == pytest.approx(expected, abs=1e-15)


def linear_table():
    return [code * 2 * UI / 64 for code in range(64)]


def test_linear_table_has_no_midpoint_error():
    assert placement.midpoint_error(linear_table(), UI, [21, 28]) == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("bump", [2e-12, -2e-12])
def test_bumped_code_gives_its_bump_as_the_worst(bump):
    # a code moved alone is the midpoint of some odd run, where it errs by the whole bump, and an end elsewhere,
    # where it errs by half of it against the opposite sign
    table = linear_table()
    table[30] += bump
    assert placement.midpoint_error(table, UI, [27]) == pytest.approx(bump, abs=1e-16)


def sine_table(amplitude):
    return [code * 2 * UI / 64 + amplitude * np.sin(2 * np.pi * code / 64) for code in range(64)]


@pytest.mark.parametrize("lengths, expected", [([21], 2e-12 * (1 - np.cos(2 * np.pi * 10 / 64))),
                                               ([31], 2e-12 * (1 - np.cos(2 * np.pi * 15 / 64))),
                                               ([21, 31], 2e-12 * (1 - np.cos(2 * np.pi * 15 / 64))),
                                               ([31, 21], 2e-12 * (1 - np.cos(2 * np.pi * 15 / 64)))])
def test_midpoint_error_is_taken_at_the_run_lengths_given(lengths, expected):
    # a sine of 2 ps over the circle errs by A (1 - cos(2 pi n / 64)) at a run of 2n + 1 codes, about twice as much
    # at 31 codes as at 21
    assert abs(placement.midpoint_error(sine_table(2e-12), UI, lengths)) == pytest.approx(expected, rel=1e-9)


def test_midpoint_error_refuses_a_garbled_table_or_run_length():
    table = linear_table()
    table[5] = float("nan")
    with pytest.raises(PlacementError):
        placement.midpoint_error(table, UI, [25])
    with pytest.raises(PlacementError):
        placement.midpoint_error(linear_table()[:10], UI, [25])
    for lengths in ([], [0], [64], [25.5], [True], ["25"]):
        with pytest.raises(PlacementError):
            placement.midpoint_error(linear_table(), UI, lengths)


# ---------------------------------------------------------------------------
# Vote against code
# ---------------------------------------------------------------------------
def test_word_votes_follow_the_patterns():
    # 1 0 0 with the error high votes later, 0 0 1 with it high votes earlier, other patterns abstain
    assert placement.mm_word_votes([1, 0, 0], [0, 1, 0]) == 1
    assert placement.mm_word_votes([1, 0, 0], [0, 0, 0]) == -1
    assert placement.mm_word_votes([0, 0, 1], [0, 1, 0]) == -1
    assert placement.mm_word_votes([0, 0, 1], [0, 0, 0]) == 1
    assert placement.mm_word_votes([0, 0, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1]) == -1
    assert placement.mm_word_votes([1, 0, 1], [1, 1, 1]) == 0


def test_ones_carry_no_vote():
    # the error samples of ones are not valid at the -1 level, so the old patterns 110 and 011 abstain
    assert placement.mm_word_votes([1, 1, 0], [1, 1, 1]) == 0
    assert placement.mm_word_votes([0, 1, 1], [0, 0, 0]) == 0


def cursor_case(post):
    """A 1-ps spike with one post-cursor (or pre-cursor for negative post) of 20% of h0, and a level DAC."""
    case = triangle_case(half_width=1e-12)
    pulse = np.array(case["bits"][0]["pulse_v"])
    shift = int(round(UI / CASE_DT))
    tail = np.roll(pulse, shift if post > 0 else -shift) * abs(post)
    for bit in case["bits"]:
        bit["pulse_v"] = list(pulse + tail)
    case["dac_v"] = [0.1 - 0.02 + 0.001 * code for code in range(64)]
    case["phase_s"] = [100e-12 + code * 2 * UI / 64 for code in range(64)]
    return case


@pytest.mark.parametrize("post, sign", [(0.2, 1), (-0.2, -1)])
def test_vote_asks_later_for_a_post_cursor_and_earlier_for_a_pre_cursor(post, sign):
    # code 0 samples at the spike's peak, and DAC code 20 sits at h0
    curve = placement.vote_curve(cursor_case(post), [0] * 8, [20] * 8, SEEDS, offsets=(0,), words=16)
    assert np.all(np.sign(curve[:, 0]) == sign)
    assert np.all(np.abs(curve[:, 0]) > 2)


def test_slope_weights_each_offset():
    curve = np.array([[4, 3, 2, 1, 0, -1, -2, -3, -4]])
    assert placement.vote_slope(curve)[0] == pytest.approx(-60.0)
    assert placement.vote_slope(-curve)[0] == pytest.approx(60.0)
