# ---------------------------------------------------------------------------
# test_peak.py : peak-distortion model on pulses with known answers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import peak

PS = 1e-12


def triangle(rise_start, top, fall_end, base=0.0):
    """Unit triangle: 0 before rise_start, 1 at top, 0 after fall_end (times in ps)."""
    t = np.arange(-400.0, 800.0, 0.25) * PS
    up = (t / PS - rise_start) / (top - rise_start)
    down = (fall_end - t / PS) / (fall_end - top)
    return peak.Pulse(t, np.clip(np.minimum(up, down), 0, None), base)


def cursor_pulse(taps, base):
    """Piecewise-linear pulse through cursor values at multiples of a UI."""
    offsets = np.array(sorted(taps))
    t = np.arange(-400.0, 1000.0, 0.5) * PS
    values = np.interp(t, offsets * peak.UI, [taps[k] for k in offsets], left=0.0, right=0.0)
    return peak.Pulse(t, values, base)


def test_mm_lock_on_slow_tail_sits_late():
    # rise 40..100 ps, fall 100..200 ps: (tau - 102.5)/60 = (137.5 - tau)/100 gives 115.625 ps
    assert peak.mm_lock(triangle(40, 100, 200)) == pytest.approx(115.625 * PS, abs=0.05 * PS)


def test_mm_lock_on_slow_rise_sits_early():
    assert peak.mm_lock(triangle(0, 100, 160)) == pytest.approx(84.375 * PS, abs=0.05 * PS)


def test_mm_lock_without_crossing_raises():
    flat = peak.Pulse(np.arange(0, 1000) * PS, np.ones(1000), 0.0)
    with pytest.raises(peak.ModelError):
        peak.mm_lock(flat)


def test_eye_height_subtracts_every_other_cursor():
    pulse = cursor_pulse({-2: 0.0, -1: 0.01, 0: 0.2, 1: 0.05, 2: -0.02, 3: 0.0}, base=-0.1)
    low_one, high_zero = peak.worst_levels(pulse, 0.0)
    assert low_one == pytest.approx(0.08, abs=1e-9)
    assert high_zero == pytest.approx(-0.04, abs=1e-9)
    assert peak.eye_height(pulse, 0.0) == pytest.approx(0.12, abs=1e-9)


def test_neighbour_crosstalk_closes_eye():
    victim = cursor_pulse({-1: 0.0, 0: 0.2, 1: 0.0}, base=-0.1)
    aggressor = cursor_pulse({-1: 0.0, 0: -0.03, 1: 0.0}, base=0.0)
    assert peak.eye_height(victim, 0.0) == pytest.approx(0.2, abs=1e-9)
    assert peak.eye_height(victim, 0.0, [aggressor]) == pytest.approx(0.17, abs=1e-3)


def test_eye_edges_of_triangle():
    # a lone triangle 0..62.5..125 ps against threshold 0.25 over base -0.5 is open while p > 0.75
    pulse = triangle(0, 62.5, 125, base=-0.5)
    early, late = peak.eye_edges(pulse, 62.5 * PS, threshold=0.25)
    assert early == pytest.approx(-15.625 * PS, abs=0.3 * PS)
    assert late == pytest.approx(15.625 * PS, abs=0.3 * PS)


def test_timing_margin_takes_nearer_edge():
    allowance = peak.TIMING_ALLOWANCE
    assert peak.timing_margin(-20 * PS, 30 * PS) == pytest.approx(20 * PS - allowance)
    assert peak.timing_margin(-30 * PS, 20 * PS) == pytest.approx(20 * PS - allowance)
    with pytest.raises(peak.ModelError):
        peak.timing_margin(5 * PS, 30 * PS)


def test_choose_code_wraps_one_ui():
    table = {code: (10 + 2 * code) * PS for code in range(64)}
    code, error = peak.choose_code(table, 75 * PS)
    assert code == 1 and error == pytest.approx(-0.5 * PS)
    code, error = peak.choose_code(table, 72 * PS)
    assert code == 31 and error == pytest.approx(0.0, abs=1e-15)
    # edge at 134 ps serves a lock at 8.5 ps, two UI earlier
    code, error = peak.choose_code(table, 8.5 * PS)
    assert code == 62 and error == pytest.approx(0.5 * PS)


def test_dac_code_nearest_and_monotonic():
    transfer = {code: code * 5.5e-3 for code in range(64)}
    assert peak.dac_code(0.110, transfer) == 20
    assert peak.dac_code(0.113, transfer) == 21
    transfer[5] = 0.1
    with pytest.raises(peak.ModelError):
        peak.dac_code(0.05, transfer)


def test_garbled_pulse_raises():
    with pytest.raises(peak.ModelError):
        peak.Pulse([0.0, 1.0], [0.0, 1.0], 0.0)
    with pytest.raises(peak.ModelError):
        peak.Pulse(np.arange(10.0), np.full(10, np.nan), 0.0)


def test_data_level_adds_half_the_other_cursors():
    pulse = cursor_pulse({-2: 0.0, -1: 0.02, 0: 0.2, 1: 0.06, 2: 0.0}, base=-0.1)
    assert peak.data_level(pulse, 0.0) == pytest.approx(-0.1 + 0.2 + 0.04, abs=1e-9)
