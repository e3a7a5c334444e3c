# ---------------------------------------------------------------------------
# test_words.py : receive stream from slicers and word registers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import prbs, words

VDD = 0.7
STEP = 1e-12


def clock(t, period, first_rise):
    phase = ((t - first_rise) % period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def held(t, changes, values, initial=0):
    """Logic net that takes values[i] at changes[i]."""
    index = np.searchsorted(changes, t, side="right") - 1
    level = np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], initial)
    return level * VDD


def test_decisions_read_after_their_own_edge():
    t = np.arange(0, 2e-9, STEP)
    ck = clock(t, 125e-12, 100e-12)
    bits = prbs.prbs7(16)
    edges = 100e-12 + 125e-12 * np.arange(16)
    q = held(t, edges + 30e-12, bits)
    found_edges, found = words.decisions(t, q, ck, VDD, 0.0, 2e-9)
    assert found.tolist() == bits[:found.size].tolist()
    assert found_edges[0] == pytest.approx(100e-12, abs=2e-12)


def test_decisions_empty_window_raises():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(words.WordError):
        words.decisions(t, np.zeros_like(t), clock(t, 125e-12, 100e-12), VDD, 0.95e-9, 1e-9)


def test_merge_interleaves_by_time():
    even = (np.array([0.0, 125e-12, 250e-12]), np.array([1, 1, 1], dtype=np.uint8))
    odd = (np.array([62.5e-12, 187.5e-12]), np.array([0, 0], dtype=np.uint8))
    stream = words.merge([even, odd])
    assert stream.bits.tolist() == [1, 0, 1, 0, 1]
    assert stream.slicer.tolist() == [0, 1, 0, 1, 0]
    late = (np.array([62.5e-12, 187.5e-12]), np.array([0, 0], dtype=np.uint8))
    assert words.merge([late, even]).slicer.tolist() == [1, 0, 1, 0, 1]


def test_merge_refuses_shared_instant():
    a = (np.array([0.0, 1e-10]), np.array([0, 1], dtype=np.uint8))
    with pytest.raises(words.WordError):
        words.merge([a, a])


def test_word_bits_order_is_j_plus_4k():
    sequence = prbs.prbs7(48, 0x35)
    t = np.arange(0, 8e-9, STEP)
    ck05 = clock(t, 2e-9, 0.0)
    falls = 1e-9 + 2e-9 * np.arange(3)
    outputs = [[held(t, falls + 0.3e-9, [sequence[16 * m + j + 4 * k] for m in range(3)]) for k in range(4)]
               for j in range(4)]
    found = words.word_bits(t, outputs, ck05, VDD, 0.5e-9)
    assert found.tolist() == sequence.tolist()
    swapped = [[outputs[k][j] for k in range(4)] for j in range(4)]
    assert words.word_bits(t, swapped, ck05, VDD, 0.5e-9).tolist() != sequence.tolist()


def test_word_bits_of_one_full_register_hold_its_positions_only():
    sequence = prbs.prbs7(48, 0x35)
    t = np.arange(0, 8e-9, STEP)
    ck05 = clock(t, 2e-9, 0.0)
    falls = 1e-9 + 2e-9 * np.arange(3)
    row = [held(t, falls + 0.3e-9, [sequence[16 * m + 2 + 4 * k] for m in range(3)]) for k in range(4)]
    found = words.word_bits(t, [None, None, row, None], ck05, VDD, 0.5e-9)
    positions = np.arange(48)
    assert found[positions % 4 == 2].tolist() == sequence[positions % 4 == 2].tolist()
    assert set(found[positions % 4 != 2].tolist()) == {words.NOT_HELD}
    with pytest.raises(words.WordError):
        words.word_bits(t, [None] * 4, ck05, VDD, 0.5e-9)


def test_word_bits_shape_checked():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(words.WordError):
        words.word_bits(t, [[t] * 4] * 3, t, VDD, 0.0)


def stream_of_two(bits):
    even = (np.arange(0, bits.size, 2) * 62.5e-12, bits[0::2])
    odd = (np.arange(1, bits.size, 2) * 62.5e-12, bits[1::2])
    return words.merge([even, odd])


def test_place_copies_recovers_stream_and_counts_mismatch():
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    delay = 7
    even_words = bits[0::2][delay:delay + 150].copy()
    odd_words = bits[1::2][delay:delay + 150].copy()
    placed, layout, mismatches = words.place_copies(stream, [even_words, odd_words])
    assert mismatches == 0
    assert layout == (0, 2 * delay)
    assert placed[:2 * delay].tolist() == [-1] * (2 * delay)
    assert placed[2 * delay:2 * delay + 300].tolist() == bits[2 * delay:2 * delay + 300].tolist()
    assert placed[2 * delay + 300:].tolist() == [-1] * (bits.size - 2 * delay - 300)
    odd_words[20] ^= 1
    assert words.place_copies(stream, [even_words, odd_words])[2] == 1


def test_place_copies_finds_the_pair_order():
    # the odd slicer's decision leads each pair that the copies hold
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    copies = [bits[0::2][11:161].copy(), bits[1::2][10:160].copy()]
    placed, layout, mismatches = words.place_copies(stream, copies)
    assert layout == (1, 21)
    assert mismatches == 0
    assert placed[21:321].tolist() == bits[21:321].tolist()


@pytest.mark.parametrize("lag", [4, 16])
def test_place_copies_counts_a_lag_between_slicers(lag):
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    copies = [bits[0::2][7:157].copy(), bits[1::2][7 + lag:157 + lag].copy()]
    # half the bits come from the lagging copy, so about a quarter of them mismatch
    assert words.place_copies(stream, copies)[2] > 50
    # aligned one slicer at a time, each copy would read clean
    for number, copy in enumerate(copies):
        assert prbs.compare(copy, bits[number::2], max_shift=63).errors == 0


def test_place_copies_applies_a_given_layout():
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    copies = [bits[0::2][7:157].copy(), bits[1::2][7:157].copy()]
    placed, layout, mismatches = words.place_copies(stream, copies, (0, 14))
    assert layout == (0, 14) and mismatches == 0
    assert words.place_copies(stream, copies, (0, 46))[2] > 100
    with pytest.raises(words.WordError):
        words.place_copies(stream, copies, (1, 14))


def test_place_copies_refuses_a_stuck_copy():
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    with pytest.raises(words.WordError):
        words.place_copies(stream, [np.zeros(150, dtype=np.uint8), np.zeros(150, dtype=np.uint8)])


def test_des_bits_order_is_j():
    sequence = prbs.prbs7(24, 0x5A)
    t = np.arange(0, 3e-9, STEP)
    ck2 = clock(t, 500e-12, 0.0)
    rises = 500e-12 * np.arange(6)
    outputs = [held(t, rises + 100e-12, [sequence[4 * m + j] for m in range(6)]) for j in range(4)]
    # the rise at 0 is no crossing, so the groups start at 500 ps
    found = words.des_bits(t, outputs, ck2, VDD, 0.0)
    assert found.tolist() == sequence[4:4 + found.size].tolist()
    assert found.size == 20



def test_place_copies_with_copies_as_long_as_the_record():
    # copies that run to the end of the record, lagging it by 20 decisions a slicer
    bits = prbs.prbs7(500)
    stream = stream_of_two(bits)
    lag = 20
    copies = [bits[0::2][lag:].copy(), bits[1::2][lag:].copy()]
    placed, layout, mismatches = words.place_copies(stream, copies)
    assert mismatches == 0
    assert layout == (0, 2 * lag)
    assert placed[2 * lag:].tolist() == bits[2 * lag:].tolist()
    copies[1][100] ^= 1
    assert words.place_copies(stream, copies)[2] == 1


def quarter_held(copy, position=0):
    """A copy whose decisions at all but every fourth place are not held."""
    found = np.full(copy.size, words.NOT_HELD, dtype=np.int8)
    found[position::4] = copy[position::4]
    return found


def test_place_copies_with_a_quarter_held():
    bits = prbs.prbs7(500)
    stream = stream_of_two(bits)
    delay = 12
    copies = [quarter_held(bits[number::2][delay:delay + 160].copy()) for number in (0, 1)]
    placed, layout, mismatches = words.place_copies(stream, copies)
    assert layout == (0, 2 * delay) and mismatches == 0
    span = placed[2 * delay:2 * delay + 320]
    held = span >= 0
    assert np.count_nonzero(held) == 80
    assert span[held].tolist() == bits[2 * delay:2 * delay + 320][held].tolist()
    assert set(span[~held].tolist()) == {words.NOT_HELD}
    copies[1][8] ^= 1
    assert words.place_copies(stream, copies)[2] == 1


def test_place_copies_with_a_quarter_held_counts_a_lag_between_slicers():
    bits = prbs.prbs7(500)
    stream = stream_of_two(bits)
    copies = [quarter_held(bits[0::2][12:172].copy()), quarter_held(bits[1::2][28:188].copy())]
    # the lagging copy's 40 held bits read about half wrong
    assert 10 < words.place_copies(stream, copies)[2] < 40


def test_place_copies_refuses_a_copy_that_holds_nothing():
    bits = prbs.prbs7(400)
    stream = stream_of_two(bits)
    empty = np.full(150, words.NOT_HELD, dtype=np.int8)
    with pytest.raises(words.WordError):
        words.place_copies(stream, [empty, empty.copy()])
