# ---------------------------------------------------------------------------
# test_txbench.py : serialiser stream split and bench sources
# ---------------------------------------------------------------------------
import math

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


def smooth_wave(line, vdd=0.7):
    """The B source's voltage as a function of time."""
    expression = line.split("V=", 1)[1].replace("{vdd}", str(vdd))
    return lambda time: eval(expression, {"tanh": math.tanh, "time": time})


def test_smooth_clock_crosses_where_the_pulse_does():
    # pulse(0.7 0 27.50p 20p 20p 42.50p 125p): falls through 0.35 V at 37.5 ps, rises at 100 ps
    line = txbench.clock_pulse("fc", "fc_src", 100e-12, 125e-12, vdd="0.7", stop=400e-12)
    assert line.startswith("Bfc ")
    wave = smooth_wave(line)
    assert wave(0.0) == pytest.approx(0.7, abs=1e-3)
    assert wave(37.5e-12) == pytest.approx(0.35, abs=1e-6)
    assert wave(68.75e-12) == pytest.approx(0.0, abs=1e-3)
    assert wave(100e-12) == pytest.approx(0.35, abs=1e-6)
    assert wave(131.25e-12) == pytest.approx(0.7, abs=1e-3)
    # 10% to 90% in 16 ps, as the 20 ps ramp
    assert wave(100e-12 - 8e-12) == pytest.approx(0.07, abs=1e-3)
    assert wave(100e-12 + 8e-12) == pytest.approx(0.63, abs=1e-3)


def test_smooth_source_holds_each_level():
    values = [1, 1, 0, 0, 1]
    centres = [50e-12 + n * 500e-12 for n in range(len(values))]
    line = txbench.smooth_source("d00", "d00_src", True, txbench.ramp_edges(values, centres), "{vdd}")
    assert line.startswith("Bd00 ")
    wave = smooth_wave(line, vdd=0.7)
    # level n held from its change at centres[n] for 500 ps
    for n, level in enumerate(values):
        assert wave(centres[n] + 250e-12) == pytest.approx(0.7 * level, abs=1e-6)
    assert wave(1050e-12) == pytest.approx(0.35, abs=1e-6)
    assert wave(2050e-12) == pytest.approx(0.35, abs=1e-6)


def test_data_words_are_ramps():
    line = txbench.data_pwl("d00", "d00_src", [0, 1], 50e-12)
    assert line == "Vd00       d00_src  0  pwl(0.00p 0 540.00p 0 560.00p {vdd})"


def test_ramp_source_keeps_its_corners():
    points = txbench.ramp_points([0, 1, 1, 0], [0, 162.5e-12, 225e-12, 287.5e-12], 0.7)
    assert [(round(time * 1e12, 2), level) for time, level in points] == [(0.0, 0), (152.5, 0), (172.5, 0.7),
                                                                           (277.5, 0.7), (297.5, 0)]
    assert txbench.pwl_source("na", "na_src", points) == "Vna        na_src   0  pwl(0.00p 0 152.50p 0 172.50p 0.7 277.50p 0.7 297.50p 0)"


def test_smooth_source_without_edges_holds_its_level():
    wave = smooth_wave(txbench.smooth_source("na", "na_src", False, [], 0.7))
    assert wave(0.0) == wave(1e-9) == 0.0
    wave = smooth_wave(txbench.smooth_source("na", "na_src", True, [], 0.7))
    assert wave(1e-9) == pytest.approx(0.7)
