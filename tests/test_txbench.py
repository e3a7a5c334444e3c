# ---------------------------------------------------------------------------
# test_txbench.py : serialiser stream split and bench sources
# ---------------------------------------------------------------------------
import pytest

from tercel import txbench


def test_streams_follow_pad_order():
    bits = list(range(16))
    streams = txbench.streams(bits)
    # pad order within a frame: mux0.d0, mux1.d0, mux2.d0, mux3.d0, mux0.d1, ...
    assert streams[(0, 0)] == [0, 8]
    assert streams[(3, 0)] == [3, 11]
    assert streams[(0, 1)] == [4, 12]
    assert streams[(2, 1)] == [6, 14]


def test_streams_need_whole_frames():
    with pytest.raises(ValueError):
        txbench.streams([0] * 12)


def test_clock_pulse_rises_where_asked():
    line = txbench.clock_pulse("fc", "fc_src", 100e-12, 125e-12, vdd="0.7")
    # the half-period fall at 37.5 ps comes first, so the source starts high
    assert "pulse(0.7 0 27.50p 20.00p 20.00p 42.50p 125.00p)" in line
    late = txbench.clock_pulse("fc", "fc_src", 20e-12, 125e-12, vdd="0.7")
    assert "pulse(0 0.7 10.00p 20.00p 20.00p 42.50p 125.00p)" in late


def test_ck_rise_plan():
    assert [round(txbench.ck_rise(mux) * 1e12, 1) for mux in range(4)] == [475.0, 537.5, 100.0, 162.5]
