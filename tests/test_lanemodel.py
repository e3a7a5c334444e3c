# ---------------------------------------------------------------------------
# test_lanemodel.py : eight-bit model on responses with known answers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import lanemodel, peak

UI = lanemodel.UI
PS = 1e-12


def triangle(amplitude=1.0, start=0.0, width=2 * UI):
    """Triangle rising from start to its peak at start + width/2, back to zero at start + width."""
    time = np.arange(-3 * UI, 6 * UI, 0.25 * PS)
    return np.clip(amplitude * (1 - np.abs(time - start - width / 2) / (width / 2)), 0, None), time


def channel(offset=0.0, talk=0.0, asymmetry=0.0):
    pulse, time = triangle()
    zero = np.zeros_like(time)
    neighbour, _ = triangle(talk)
    return lanemodel.Channel(time, pulse, asymmetry * pulse, neighbour if talk else zero, zero, offset)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------
def test_isi_free_triangle_opens_one_ui_about_its_peak():
    # at UI + d the main cursor is 1 - d/UI and the next symbol adds d/UI, so the eye ends at d = UI/2
    eye = lanemodel.eye_edges(channel(), UI)
    assert eye.early == pytest.approx(UI / 2, abs=0.05 * PS)
    assert eye.late == pytest.approx(1.5 * UI, abs=0.05 * PS)
    assert lanemodel.eye_height(channel(), UI) == pytest.approx(2.0)


def test_offset_narrows_the_eye_on_both_sides():
    eye = lanemodel.eye_edges(channel(offset=0.2), UI)
    assert eye.width == pytest.approx(0.8 * UI, abs=0.1 * PS)
    assert eye.centre == pytest.approx(UI, abs=0.05 * PS)


def test_crosstalk_of_a_skewed_neighbour_counts_its_largest_sum():
    # a neighbour a tenth as large and aligned with the victim closes the eye at d = 0.45 UI
    eye = lanemodel.eye_edges(channel(talk=0.1), UI, neighbour_skews=(0.0, 0.0))
    assert eye.late - UI == pytest.approx(0.45 * UI, abs=0.1 * PS)
    assert lanemodel.eye_height(channel(talk=0.1), UI, neighbour_skews=(0.0, 0.0)) == pytest.approx(1.8)


def test_worst_alignment_is_no_better_than_any_skew():
    worst = lanemodel.eye_edges(channel(talk=0.1), UI, neighbour_skews=(None, None))
    for skew in (-20 * PS, 0.0, 11 * PS):
        aligned = lanemodel.eye_edges(channel(talk=0.1), UI, neighbour_skews=(skew, skew))
        assert worst.width <= aligned.width + 0.01 * PS


@pytest.mark.parametrize("duty", [5 * PS, -5 * PS])
def test_duty_error_takes_its_size_off_the_width_either_sign(duty):
    eye = lanemodel.eye_edges(channel(), UI, duty_error=duty)
    assert eye.width == pytest.approx(UI - 5 * PS, abs=0.1 * PS)
    assert eye.centre == pytest.approx(UI - duty / 2, abs=0.1 * PS)


def test_skew_moves_lock_and_eye_together():
    skew = 9 * PS
    eye = lanemodel.eye_edges(channel(), UI + skew, skew=skew)
    assert lanemodel.mm_lock(channel(), skew) == pytest.approx(UI + skew, abs=0.05 * PS)
    assert eye.centre == pytest.approx(UI + skew, abs=0.05 * PS)


def test_closed_eye_has_no_edges_and_no_margin():
    closed = channel(offset=1.5)
    eye = lanemodel.eye_edges(closed, UI)
    assert not eye.is_open and eye.width == 0.0
    assert lanemodel.timing_margin(eye, UI) is None
    assert lanemodel.voltage_margin(closed, UI) is None


# ---------------------------------------------------------------------------
# Margins and codes
# ---------------------------------------------------------------------------
def test_timing_margin_takes_the_nearer_edge_less_the_allowances():
    eye = lanemodel.Eye(10 * PS, 60 * PS)
    assert lanemodel.timing_margin(eye, 30 * PS) == pytest.approx(20 * PS - lanemodel.MODEL_TIMING_ALLOWANCE)
    assert lanemodel.timing_margin(eye, 45 * PS) == pytest.approx(15 * PS - lanemodel.MODEL_TIMING_ALLOWANCE)


def test_model_budget_holds_the_clock_crosstalk_and_the_lanes_does_not():
    assert lanemodel.MODEL_TIMING_ALLOWANCE == pytest.approx(peak.TIMING_ALLOWANCE + lanemodel.CLOCK_CROSSTALK)
    assert lanemodel.TIMING_ALLOWANCE == pytest.approx(peak.TIMING_ALLOWANCE)
    assert peak.TIMING_ALLOWANCE == pytest.approx(13.1 * PS)
    assert lanemodel.CLOCK_CROSSTALK == pytest.approx(1.91 * PS)


def test_voltage_margin_is_the_nearer_level_less_42_mv():
    assert lanemodel.VOLTAGE_ALLOWANCE == pytest.approx(0.04203, abs=1e-5)
    scaled = lanemodel.Channel(*(np.asarray(values) for values in (channel().time, channel().pulse * 0.1,
                                                                  channel().asymmetry, channel().neighbour_a,
                                                                  channel().neighbour_b)), 0.01)
    # worst one 0.11, worst zero -0.09: the zero is nearer
    assert lanemodel.voltage_margin(scaled, UI) == pytest.approx(0.09 - lanemodel.VOLTAGE_ALLOWANCE)


def test_measured_random_offset_replaces_the_budgets():
    assert lanemodel.voltage_allowance() == pytest.approx(lanemodel.VOLTAGE_ALLOWANCE)
    assert lanemodel.voltage_allowance(14.6e-3) == pytest.approx(0.0386, abs=1e-6)
    assert lanemodel.voltage_allowance(0.0) == pytest.approx(0.024, abs=1e-6)
    for bad in (-1e-3, float("nan"), float("inf")):
        with pytest.raises(lanemodel.ModelError):
            lanemodel.voltage_allowance(bad)


def test_worst_picks_the_smallest_in_either_order_and_none_wins():
    assert lanemodel.worst([3.0, -1.0]) == -1.0
    assert lanemodel.worst([-1.0, 3.0]) == -1.0
    assert lanemodel.worst([3.0, None]) is None
    assert lanemodel.worst([None, 3.0]) is None
    with pytest.raises(lanemodel.ModelError):
        lanemodel.worst([])


def test_nearest_code_wraps_modulo_one_ui():
    phases = np.arange(64) * 2 * UI / 64
    assert lanemodel.nearest_code(phases, 3.9 * 2 * UI / 64)[0] in (4, 36)
    code, error = lanemodel.nearest_code(phases, -0.5 * PS)
    assert code in (0, 32) and error == pytest.approx(0.5 * PS)


def test_dac_code_is_nearest_threshold_and_refuses_a_falling_transfer():
    thresholds = np.arange(64) * 5e-3
    assert lanemodel.dac_code(0.0712, thresholds) == 14
    with pytest.raises(lanemodel.ModelError):
        lanemodel.dac_code(0.07, thresholds[::-1])


def test_data_level_adds_offset_and_asymmetry():
    assert lanemodel.data_level(channel(offset=0.01), UI) == pytest.approx(1.01)
    assert lanemodel.data_level(channel(asymmetry=0.02), UI) == pytest.approx(1.02 + 0.0, abs=1e-3)


def test_zero_level_takes_offset_and_asymmetry_off_the_cursor():
    assert lanemodel.zero_level(channel(), UI) == pytest.approx(1.0)
    assert lanemodel.zero_level(channel(offset=0.01), UI) == pytest.approx(0.99)
    assert lanemodel.zero_level(channel(asymmetry=0.02), UI) == pytest.approx(0.98, abs=1e-3)
    assert lanemodel.zero_level(channel(offset=-0.01), UI) == pytest.approx(1.01)


def test_analyse_gives_eight_bits_in_skew_order():
    phases = np.arange(64) * 2 * UI / 64
    results = lanemodel.analyse(channel(), phases, np.arange(64) * 0.02, duty_error=0.0)
    assert [result.bit for result in results] == list(range(8))
    locks = [result.lock for result in results]
    assert np.allclose(np.diff(locks), np.diff(lanemodel.SKEWS), atol=0.05 * PS)
    assert all(abs(result.lock_from_centre) < 0.1 * PS for result in results)
    assert all(result.dac == 50 for result in results)


def test_analyse_keeps_a_closed_bit_without_margins():
    phases = np.arange(64) * 2 * UI / 64
    results = lanemodel.analyse(channel(offset=1.5), phases, np.arange(64) * 0.02, duty_error=0.0)
    assert all(result.timing_margin is None and result.lock_from_centre is None for result in results)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def test_garbled_responses_fail():
    pulse, time = triangle()
    with pytest.raises(lanemodel.ModelError):
        lanemodel.Channel(time, pulse[:-1], pulse, pulse, pulse)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.Channel(time[::-1], pulse, pulse, pulse, pulse)
    bad = pulse.copy()
    bad[10] = np.nan
    with pytest.raises(lanemodel.ModelError):
        lanemodel.Channel(time, bad, pulse, pulse, pulse)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.Channel(time, pulse, pulse, pulse, pulse, float("nan"))


# ---------------------------------------------------------------------------
# Edge model
# ---------------------------------------------------------------------------
CROSSING = 20 * PS


def edge_channel(delays=None, talk=0.0):
    time = np.arange(-UI, 11 * UI, 0.25 * PS)
    step = np.clip((time - CROSSING) / (20 * PS) + 0.5, 0, 1)
    table = {(direction, length): 0.0 for direction in (0, 1) for length in range(1, 6)}
    table.update(delays or {})
    neighbour, _ = triangle(talk)
    neighbour = np.interp(time, np.arange(-3 * UI, 6 * UI, 0.25 * PS), neighbour)
    zero = np.zeros_like(time)
    return lanemodel.EdgeChannel(time, step, step, 0.1, -0.1, table, neighbour if talk else zero, zero)


def test_ideal_edges_open_one_ui_between_crossings():
    eye = lanemodel.eye_edges(edge_channel(), CROSSING + UI / 2)
    assert eye.early == pytest.approx(CROSSING, abs=0.05 * PS)
    assert eye.late == pytest.approx(CROSSING + UI, abs=0.05 * PS)
    assert lanemodel.eye_height(edge_channel(), CROSSING + UI / 2) == pytest.approx(0.2)


def test_a_late_edge_closes_the_early_side_and_an_early_edge_the_late_side():
    late_rise = lanemodel.eye_edges(edge_channel({(1, 1): 4 * PS}), CROSSING + UI / 2)
    assert late_rise.early == pytest.approx(CROSSING + 4 * PS, abs=0.05 * PS)
    assert late_rise.late == pytest.approx(CROSSING + UI, abs=0.05 * PS)
    early_fall = lanemodel.eye_edges(edge_channel({(0, 2): -3 * PS}), CROSSING + UI / 2)
    assert early_fall.early == pytest.approx(CROSSING, abs=0.05 * PS)
    assert early_fall.late == pytest.approx(CROSSING + UI - 3 * PS, abs=0.05 * PS)


def test_neighbour_of_the_edge_model_takes_its_full_response():
    # a 0.01 V triangle on the neighbour lowers the worst one and raises the worst zero by its peak
    low_one, high_zero = edge_channel(talk=0.01).worst_levels([UI], neighbour_skews=(0.0, 0.0))
    assert low_one[0] == pytest.approx(0.1, abs=1e-6)
    assert high_zero[0] == pytest.approx(-0.09, abs=1e-6)


def test_runs_reaching_the_window_start_count_as_long():
    channel = edge_channel({(1, 1): 4 * PS, (1, 2): 3 * PS, (1, 3): 2 * PS, (1, 4): 1 * PS})
    bits, positions, changes, rising, delay = channel.patterns
    # zeros over the whole history, then a one: the rise follows a long run
    pattern = np.flatnonzero((bits[:, :lanemodel.HISTORY] == 0).all(axis=1) & (bits[:, lanemodel.HISTORY] == 1))
    assert delay[pattern, lanemodel.HISTORY - 1] == pytest.approx(0.0)
    # ... 0 0 1 0 1: the last rise follows a single zero
    single = np.flatnonzero((bits[:, lanemodel.HISTORY - 2:lanemodel.HISTORY + 1] == [1, 0, 1]).all(axis=1))
    assert np.allclose(delay[single, lanemodel.HISTORY - 1], 4 * PS)


def test_edge_model_refuses_a_missing_delay_or_swapped_levels():
    time = np.arange(-UI, 11 * UI, 0.25 * PS)
    step = np.clip(time / (20 * PS), 0, 1)
    zero = np.zeros_like(time)
    table = {(direction, length): 0.0 for direction in (0, 1) for length in range(1, 6)}
    del table[(1, 3)]
    with pytest.raises(lanemodel.ModelError):
        lanemodel.EdgeChannel(time, step, step, 0.1, -0.1, table, zero, zero)
    table[(1, 3)] = 0.0
    with pytest.raises(lanemodel.ModelError):
        lanemodel.EdgeChannel(time, step, step, -0.1, 0.1, table, zero, zero)


def test_analyse_takes_the_eye_from_the_edge_model_when_given():
    phases = np.arange(64) * 2 * UI / 64
    edges = edge_channel({(1, 1): 4 * PS})
    results = lanemodel.analyse(channel(), phases, np.arange(64) * 0.02, duty_error=0.0, edges=edges)
    # the lock comes from the triangle pulse (UI plus skew), the eye from the edges
    for result in results:
        assert result.lock == pytest.approx(UI + result.skew, abs=0.05 * PS)
        assert result.eye.width == pytest.approx(UI - 4 * PS, abs=0.1 * PS)
        assert 0 < result.height <= 0.2 + 1e-9


def test_transitions_give_each_run_and_the_run_before_it():
    bits = [1, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1, 0]
    assert lanemodel.transitions(bits, 5) == [(3, 0, 5, 5), (4, 1, 1, 5), (5, 0, 1, 1), (7, 1, 2, 1),
                                               (13, 0, 5, 2)]


def test_edge_model_crossings_follow_each_class_delay():
    channel = edge_channel({(1, 1): 4 * PS, (0, 2): -3 * PS})
    bits = [0] * 8 + [1, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1] + [0] * 8
    found = channel.crossings(bits)
    assert found[(1, 5, 5)] == pytest.approx(CROSSING, abs=0.05 * PS)
    assert found[(1, 2, 1)] == pytest.approx(CROSSING, abs=0.05 * PS)
    assert found[(1, 1, 5)] == pytest.approx(CROSSING + 4 * PS, abs=0.05 * PS)


def test_fitted_edges_meet_the_measured_crossings_in_both_directions():
    from tercel import blocks
    channel = edge_channel()
    bits = blocks.crossing_pattern()
    measured = channel.crossings(bits)
    measured[(0, 1, 4)] += 3 * PS
    measured[(1, 2, 1)] -= 2 * PS
    fitted = channel.fitted(bits, measured)
    found = fitted.crossings(bits)
    for key, crossing in measured.items():
        assert found[key] == pytest.approx(crossing, abs=0.05 * PS)
    assert fitted.delays[(0, 1, 4)] == pytest.approx(3 * PS, abs=0.1 * PS)
    assert fitted.delays[(1, 2, 1)] == pytest.approx(-2 * PS, abs=0.1 * PS)
    # the window model takes the same delays
    bits_of, delay_of = fitted.patterns[0], fitted.patterns[4]
    window = slice(lanemodel.HISTORY - 7, lanemodel.HISTORY + 1)
    after_four = np.flatnonzero((bits_of[:, window] == [1, 0, 0, 0, 0, 1, 0, 0]).all(axis=1))
    after_long = np.flatnonzero((bits_of[:, window] == [0, 0, 0, 0, 0, 1, 0, 0]).all(axis=1))
    assert np.allclose(delay_of[after_four, lanemodel.HISTORY - 2], 3 * PS, rtol=0, atol=0.1 * PS)
    assert np.allclose(delay_of[after_long, lanemodel.HISTORY - 2], 0.0, rtol=0, atol=0.1 * PS)
