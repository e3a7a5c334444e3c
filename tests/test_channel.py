# ---------------------------------------------------------------------------
# test_channel.py : fit, pulse response and crosstalk of the line
# ---------------------------------------------------------------------------
import pytest

from tercel import channel

LOSS_TARGET_DB  = 3.0
LOSS_TOLERANCE  = 0.1
IFFT_TOLERANCE  = 0.01
FLIGHT_PS       = 53.0
LATEST_PEAK_PS  = 80.0
FEXT_RANGE      = (0.01, 0.04)


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    return channel.pulse_check(tmp_path_factory.mktemp("pulse"))


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------
def test_coarse_ladder_raises():
    with pytest.raises(channel.ChannelError):
        channel.design(segments=channel.MIN_SEGMENTS - 1)


def test_committed_netlists_match_generator():
    assert channel.LINE_FILE.read_text() == channel.line_netlist(channel.design())
    assert channel.PAD_FILE.read_text() == channel.pad_netlist()


# ---------------------------------------------------------------------------
# Loss and pulse response
# ---------------------------------------------------------------------------
def test_loss_at_8ghz(tmp_path):
    figures = channel.loss_figures(tmp_path)
    assert figures["loss_8g_db"] == pytest.approx(LOSS_TARGET_DB, abs=LOSS_TOLERANCE)
    assert figures["loss_4g_db"] < figures["loss_8g_db"] < figures["loss_16g_db"]
    assert figures["loss_8g_pads_db"] > figures["loss_8g_db"]


def test_pulse_matches_ifft(pulse):
    assert pulse["worst_fraction"] < IFFT_TOLERANCE
    assert pulse["ifft_tail_fraction"] < IFFT_TOLERANCE


def test_pulse_peak_follows_flight_time(pulse):
    assert FLIGHT_PS <= pulse["peak_delay_ps"] <= LATEST_PEAK_PS
    assert pulse["ifft_peak_delay_ps"] == pytest.approx(pulse["peak_delay_ps"], abs=2.0)


# ---------------------------------------------------------------------------
# Crosstalk
# ---------------------------------------------------------------------------
def test_far_end_crosstalk(tmp_path):
    # Inductive coupling (k_L 0.06) exceeds capacitive (C_m 4% of C), so a rising neighbour pulls the victim down.
    found = channel.crosstalk(tmp_path)
    assert found["far_peak_fraction"] < 0
    assert FEXT_RANGE[0] <= -found["far_peak_fraction"] <= FEXT_RANGE[1]
    assert found["far_peak_time_ps"] > FLIGHT_PS
