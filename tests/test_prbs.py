# ---------------------------------------------------------------------------
# test_prbs.py : PRBS7 generator, aligner and checker
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel.prbs import PrbsError, check_self_seeded, compare, prbs7


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------
def test_first_bits_from_all_ones():
    # Bits 0-6 are the seed 1111111. From bit 7 on, b[n] = b[n-7] ^ b[n-6]: bits 7-12 are 1^1 = 0, bit 13 is
    # b6 ^ b7 = 1, bits 14-18 pair two zeros, and bit 19 is b12 ^ b13 = 1.
    expected = [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1]
    assert prbs7(20).tolist() == expected


def test_seed_is_sent_msb_first():
    assert prbs7(7, seed=0b1000000).tolist() == [1, 0, 0, 0, 0, 0, 0]
    assert prbs7(7, seed=0b0000011).tolist() == [0, 0, 0, 0, 0, 1, 1]


def test_period_and_balance():
    bits = prbs7(254)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:])

    # 127 is prime, so a repeat at 127 that is not constant has period exactly 127
    assert 0 < bits[:127].sum() < 127
    assert bits[:127].sum() == 64


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (10, -1), (0, 0x7F), (10, 1.5), (10, True)])
def test_bad_arguments_raise(count, seed):
    with pytest.raises(PrbsError):
        prbs7(count, seed)


# ---------------------------------------------------------------------------
# Aligned comparison
# ---------------------------------------------------------------------------
def test_compare_finds_shift_and_planted_errors():
    # sent holds several periods, so a search past one period would tie at shift 164
    sent = prbs7(600)
    received = sent[37:237].copy()
    received[[5, 80, 199]] ^= 1
    result = compare(received, sent)
    assert (result.shift, result.errors, result.compared) == (37, 3, 200)
    assert result.runner_up > 50


@pytest.mark.parametrize("shift", [0, 100])
def test_compare_search_bounds(shift):
    sent = prbs7(300)
    result = compare(sent[shift:shift + 200], sent)
    assert (result.shift, result.errors) == (shift, 0)


def test_compare_explicit_range_trims_compared_bits():
    sent = prbs7(150)
    result = compare(sent[20:150], sent, max_shift=40)
    assert (result.shift, result.errors, result.compared) == (20, 0, 110)


@pytest.mark.parametrize("received", [1 - prbs7(200, seed=0x35), np.zeros(200)])
def test_compare_refuses_without_lock(received):
    with pytest.raises(PrbsError, match="no lock"):
        compare(received, prbs7(300, seed=0x35))


@pytest.mark.parametrize("received", [[], [0, 1, 2] * 10, [0.0, np.nan] * 10, prbs7(7), "0110110"])
def test_compare_garbled_input_raises(received):
    with pytest.raises(PrbsError):
        compare(received, prbs7(300))


# ---------------------------------------------------------------------------
# Self-seeded checker
# ---------------------------------------------------------------------------
def test_self_seeded_clean_and_planted():
    stream = prbs7(400, seed=0x2B)[13:]
    clean = check_self_seeded(stream)
    assert (clean.errors, clean.compared) == (0, 380)

    # these three bits are zeros, so flipping them makes no zero run
    stream[[20, 200, 350]] ^= 1
    planted = check_self_seeded(stream)
    assert (planted.errors, planted.zero_runs) == (3, 0)


def test_self_seeded_counts_a_run_of_seven_zeros():
    # Bit 133 is the last of seven ones ahead of the six-zero run, so flipping it leaves exactly seven zeros
    stream = prbs7(300)[20:]
    stream[133 - 20] ^= 1
    result = check_self_seeded(stream)
    assert (result.errors, result.zero_runs) == (2, 1)


def test_self_seeded_all_zero_fails():
    result = check_self_seeded(np.zeros(100, dtype=np.uint8))
    assert (result.errors, result.zero_runs) == (1, 1)


def test_self_seeded_short_input_raises():
    with pytest.raises(PrbsError):
        check_self_seeded(prbs7(14))
