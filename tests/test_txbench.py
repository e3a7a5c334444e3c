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


def pwl_points(line):
    body = line.split("pwl(time,", 1)[1].rstrip(")").split(",")
    return [(round(float(time) * 1e12, 2), value.strip()) for time, value in zip(body[0::2], body[1::2])]


def test_behavioural_clock_follows_the_pulse_corners():
    # same wave as pulse(0.7 0 27.50p 20p 20p 42.50p 125p)
    line = txbench.clock_pulse("fc", "fc_src", 100e-12, 125e-12, vdd="0.7", stop=200e-12)
    assert line.startswith("Bfc ")
    assert pwl_points(line) == [(0.0, "0.7"), (27.5, "0.7"), (47.5, "0"), (90.0, "0"), (110.0, "0.7"),
                                (152.5, "0.7"), (172.5, "0"), (215.0, "0"), (235.0, "0.7")]
    # a first rise at 10 ps starts low
    late = txbench.clock_pulse("fc", "fc_src", 20e-12, 125e-12, vdd="0.7", stop=100e-12)
    assert pwl_points(late)[:3] == [(0.0, "0"), (10.0, "0"), (30.0, "0.7")]


def test_pwl_source_in_both_forms():
    points = [(0.0, 0), (152.5e-12, 0), (172.5e-12, 0.7)]
    assert txbench.pwl_source("na", "na_src", points) == "Vna        na_src   0  pwl(0.00p 0 152.50p 0 172.50p 0.7)"
    line = txbench.pwl_source("na", "na_src", points, breakpoints=False)
    assert pwl_points(line) == [(0.0, "0"), (152.5, "0"), (172.5, "0.7")]


def test_behavioural_data_words_keep_their_changes():
    values = [0, 1, 1, 0]
    stepped = txbench.data_pwl("d00", "d00_src", values, 50e-12)
    smooth = txbench.data_pwl("d00", "d00_src", values, 50e-12, breakpoints=False)
    assert stepped.startswith("Vd00 ") and smooth.startswith("Bd00 ")
    # changes centred on 50 ps + n frames of 500 ps, 20 ps ramps
    assert pwl_points(smooth) == [(0.0, "0"), (540.0, "0"), (560.0, "{vdd}"), (1540.0, "{vdd}"), (1560.0, "0")]


def test_behavioural_source_of_one_point_holds_its_value():
    assert txbench.pwl_source("na", "na_src", [(0.0, 0)], breakpoints=False) == "Bna        na_src   0  V=0"
    assert txbench.pwl_source("na", "na_src", [(0.0, 0.7)]) == "Vna        na_src   0  pwl(0.00p 0.7)"
