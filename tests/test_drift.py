# ---------------------------------------------------------------------------
# test_drift.py : clock-path drift readings on known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import blocks, drift, lanemodel

UI = blocks.UI
PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def pattern_wave(rise_delay, fall_delay, stop=drift.DATA_STOP):
    """0011 at the slicer input, each edge a 10 ps ramp crossing zero its delay after its slot."""
    t = np.arange(0.0, stop, STEP)
    bits = drift.data_pattern(stop)
    v = np.full(t.size, -0.1)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        crossing = blocks.slot(k) + (rise_delay if bits[k] else fall_delay)
        ramp = np.clip((t - crossing) / (10 * PS) + 0.5, 0.0, 1.0) * 0.2
        v = v + (ramp if bits[k] else -ramp)
    return t, v


def clock_wave(offset, stop=drift.CLOCK_STOP):
    t = np.arange(0.0, stop, STEP)
    phase = (t - blocks.START - offset) % (2 * UI)
    return t, np.where(phase < UI, VDD, 0.0)


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def test_data_timing_weighs_rises_and_falls_alike():
    t, v = pattern_wave(20 * PS, 26 * PS)
    assert drift.data_timing(t, v) == pytest.approx(23 * PS, abs=0.1 * PS)


def test_data_timing_across_the_two_ui_wrap():
    t, v = pattern_wave(2 * UI - 2 * PS, 2 * UI + 4 * PS)
    assert drift.data_timing(t, v) == pytest.approx(1 * PS, abs=0.1 * PS)


def test_data_with_a_missing_crossing_fails():
    t, v = pattern_wave(20 * PS, 26 * PS)
    v[(t > 0.55e-9) & (t < 0.9e-9)] = 0.1
    with pytest.raises(drift.DriftError):
        drift.data_timing(t, v)


def test_data_cut_short_fails():
    t, v = pattern_wave(20 * PS, 26 * PS, stop=0.7e-9)
    with pytest.raises(drift.DriftError):
        drift.data_timing(t, v)


def test_clock_timing_reads_the_rise():
    t, ck = clock_wave(37 * PS)
    assert drift.clock_timing(t, ck, VDD) == pytest.approx(37 * PS, abs=0.1 * PS)


def test_clock_with_a_missing_rise_fails():
    t, ck = clock_wave(37 * PS)
    ck[(t > 1.05e-9) & (t < 1.2e-9)] = VDD
    with pytest.raises(drift.DriftError):
        drift.clock_timing(t, ck, VDD)


# ---------------------------------------------------------------------------
# Drift
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("clock, data, expected", [
    ((80 * PS, 88 * PS), (119 * PS, 124 * PS), 3 * PS),
    ((88 * PS, 80 * PS), (124 * PS, 119 * PS), -3 * PS),
    ((123 * PS, 3 * PS), (10 * PS, 12 * PS), 3 * PS),
])
def test_drift_is_the_clock_move_less_the_data_move(clock, data, expected):
    found = drift.Drift((0, 105), clock, data)
    assert found.drift == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("margins, fits", [((5 * PS, 2 * PS), 1), ((2 * PS, 5 * PS), 1), ((5 * PS, None), 1)])
def test_bits_that_fit_the_drift(margins, fits):
    found = drift.Drift((0, 105), (80 * PS, 88 * PS), (119 * PS, 124 * PS))
    values = drift.drift_figures(found, margins)
    assert values["clock_path_drift_ps"] == pytest.approx(3.0)
    assert values["drift_fits_bits"] == fits
    assert values["bit0_holding_margin_ps"] == pytest.approx(margins[0] / PS)
    assert values["holding_margin_less_drift_ps"] == pytest.approx(min(m for m in margins if m) / PS - 3.0)


def test_holding_margin_is_half_the_eye_less_distance_and_allowances():
    eye = lanemodel.Eye(-20 * PS, 22 * PS)
    result = lanemodel.BitResult(0, 0.0, 0.0, eye, 0.1, None, None, 10, 20)
    closed = lanemodel.BitResult(1, 0.0, 0.0, lanemodel.Eye(None, None), 0.0, None, None, 10, 20)
    margins = drift.holding_margins([result, closed], {"trained_bit0_from_centre_ps": -3.0,
                                                       "trained_bit1_from_centre_ps": 1.0})
    assert margins[0] == pytest.approx(21 * PS - 3 * PS - lanemodel.TIMING_ALLOWANCE)
    assert margins[1] is None
    assert drift.holding_margins([result], {}) == [None]


# ---------------------------------------------------------------------------
# Header and sources
# ---------------------------------------------------------------------------
HEADER = "* tt\n.include x.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"


def test_header_takes_the_temperature():
    text = drift.header_at(HEADER, 105)
    assert ".temp 105\n" in text and ".temp 25" not in text
    assert text.replace(".temp 105", ".temp 25") == HEADER


@pytest.mark.parametrize("header", [HEADER.replace(".temp 25\n", ""), HEADER + ".temp 0\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(drift.DriftError):
        drift.header_at(header, 0)


def test_sources_end_with_the_short_run():
    assert drift.data_sources(VDD).rstrip().split("\n")[-1] == ".tran 2p 1000p 0 2p"
    assert drift.clock_sources(VDD, 17).rstrip().split("\n")[-1] == ".tran 2p 1300p 0 3p"
    with pytest.raises(drift.DriftError):
        drift.with_steps("Vx x 0 0\n", 1e-9, 3e-12)
