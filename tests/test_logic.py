# ---------------------------------------------------------------------------
# test_logic.py : logic-level sampling of waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import logic

VDD = 0.7


def square(bits, period=100e-12, edge=10e-12):
    t, v = [0.0], [bits[0] * VDD]
    for index in range(1, len(bits)):
        start = index * period - edge / 2
        t += [start, start + edge]
        v += [bits[index - 1] * VDD, bits[index] * VDD]
    t.append(len(bits) * period)
    v.append(bits[-1] * VDD)
    return np.array(t), np.array(v)


def test_bits_read_mid_period():
    bits = [1, 0, 0, 1, 1, 0, 1]
    t, v = square(bits)
    instants = (np.arange(len(bits)) + 0.5) * 100e-12
    assert logic.sample(t, v, instants, VDD).tolist() == bits


def test_inverted_net_reads_inverted():
    bits = [1, 0, 1, 1]
    t, v = square(bits)
    instants = (np.arange(len(bits)) + 0.5) * 100e-12
    assert logic.sample(t, VDD - v, instants, VDD).tolist() == [0, 1, 0, 0]


def test_sample_on_edge_raises():
    t, v = square([0, 1])
    with pytest.raises(logic.LogicError, match="neither"):
        logic.sample(t, v, [100e-12], VDD)


def test_instant_outside_raises():
    t, v = square([0, 1])
    with pytest.raises(logic.LogicError, match="outside"):
        logic.sample(t, v, [250e-12], VDD)


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, np.nan]), ([1.0, 0.0], [0.0, 0.7])])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(logic.LogicError):
        logic.sample(t, v, [0.5], VDD)


def test_no_instants_raises():
    t, v = square([0, 1])
    with pytest.raises(logic.LogicError):
        logic.sample(t, v, [], VDD)
