# ---------------------------------------------------------------------------
# test_link.py : sampler on cases with known answers
# ---------------------------------------------------------------------------
import copy
import json

import numpy as np
import pytest

from tercel import link, prbs

UI = 62.5e-12
DT = 0.5e-12
PS = 1e-12
H0 = 0.1


def spike(peak_s, height=H0, t0=-4 * UI, length=24 * UI):
    """Triangle 1 ps wide at its base, so only an instant within 0.5 ps of its peak reads it."""
    t = t0 + np.arange(int(round(length / DT))) * DT
    return list(np.clip(height * (1 - np.abs(t - peak_s) / DT), 0, None))


def ramp(t0=-4 * UI, length=24 * UI):
    """A pulse that rises 1 mV a picosecond over its first UI, so a shift in time shows as a shift in volts."""
    t = t0 + np.arange(int(round(length / DT))) * DT
    return list(np.where((t >= 0) & (t < UI), 1e-3 * t / PS, 0.0))


def make_case(pulse=None, xtalk_a=None, xtalk_b=None, skews=None, duty=0.0):
    pulse = pulse if pulse is not None else spike(100 * PS)
    zero = [0.0] * len(pulse)
    skews = skews or [0.0] * 8
    # code c samples at 100 ps + c * 125/64 ps
    return {
        "format": link.FORMAT,
        "generator": "tests/test_link.py",
        "corner": "tt",
        "ui_s": UI,
        "dt_s": DT,
        "phase_s": [100 * PS + code * 2 * UI / 64 for code in range(64)],
        "duty_error_s": duty,
        "dac_v": [0.002 * code for code in range(64)],
        "noise_v_rms": 0.0,
        "jitter_s_rms": 0.0,
        "bits": [{"skew_s": skews[bit], "t0_s": -4 * UI, "pulse_v": pulse, "asym_v": zero,
                  "xtalk_a_v": xtalk_a or zero, "xtalk_b_v": xtalk_b or zero, "offset_v": 0.0}
                 for bit in range(8)],
    }


def streams(seeds=(0x7F, 0x35, 0x5A, 0x1B, 0x66, 0x2C, 0x41, 0x13)):
    return [prbs.prbs7(127, seed) for seed in seeds]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_single_cursor_gives_plus_minus_h0():
    sent = streams()
    sampler = link.Link(make_case(), sent)
    sampler.start([0] * 8)
    data, _, volts = sampler.word(0, [0] * 8, [10] * 8)
    # at code 0 the even slicer hits symbol 0 of the word, the odd slicer symbol 1
    assert np.allclose(np.abs(volts), H0, atol=1e-9)
    assert np.array_equal(data, np.array([stream[:32] for stream in sent]))


def test_error_decision_against_the_minus_one_level():
    # a zero reads -100 mV: beyond -98 mV (code 49) it reads 0, inside -102 mV (code 51) it reads 1, and a one
    # reads 1 at both, which a threshold at +T would not give at code 51
    sampler = link.Link(make_case(), streams())
    sampler.start([0] * 8)
    _, small, _ = sampler.word(0, [0] * 8, [49] * 8)
    _, large, _ = sampler.word(0, [0] * 8, [51] * 8)
    zeros = np.array([stream[:32] for stream in streams()]) == 0
    assert np.all(small[zeros] == 0) and np.all(large[zeros] == 1)
    assert np.all(small[~zeros] == 1) and np.all(large[~zeros] == 1)


def test_off_cursor_code_reads_nothing():
    sampler = link.Link(make_case(), streams())
    sampler.start([8] * 8)
    _, _, volts = sampler.word(0, [8] * 8, [10] * 8)
    assert np.allclose(volts, 0.0)


def test_neighbour_sign_swap_negates_crosstalk():
    crosstalk = spike(100 * PS, height=0.01)
    case = make_case(pulse=[0.0] * len(crosstalk), xtalk_a=crosstalk)
    sent = streams()
    inverted = [stream.copy() for stream in sent]
    inverted[2] = 1 - inverted[2]

    def read(streams_used):
        sampler = link.Link(case, streams_used)
        sampler.start([0] * 8)
        return sampler.word(0, [0] * 8, [10] * 8)[2]

    plain, flipped = read(sent), read(inverted)
    # bit 3 sees bit 2 through its a side, bit 1 sees it through its b side (zero here)
    assert np.allclose(plain[3], 0.01 * (2 * sent[2][:32] - 1.0))
    assert np.allclose(flipped[3], -plain[3])
    assert np.allclose(flipped[1], plain[1])


def test_neighbour_sides_are_not_swapped():
    crosstalk = spike(100 * PS, height=0.01)
    case = make_case(pulse=[0.0] * len(crosstalk), xtalk_b=crosstalk)
    sent = streams()
    sampler = link.Link(case, sent)
    sampler.start([0] * 8)
    volts = sampler.word(0, [0] * 8, [10] * 8)[2]
    assert np.allclose(volts[3], 0.01 * (2 * sent[4][:32] - 1.0))


@pytest.mark.parametrize("skew_ps", [-12.0, 9.0])
def test_skew_moves_sample_by_its_value(skew_ps):
    sent = [np.zeros(127, dtype=np.uint8)] * 8
    sent = [stream.copy() for stream in sent]
    for stream in sent:
        stream[0] = 1
    straight = link.validate(make_case(pulse=ramp()))
    skewed = link.validate(make_case(pulse=ramp(), skews=[skew_ps * PS] * 8))
    instants = np.array([15.0, 30.0, 45.0]) * PS
    # only symbol 0 reaches these instants, so the ramp moves 1 mV for each ps of skew
    rows = np.tile(instants, (8, 1))
    shifted = link.sampled_volts(skewed, rows, sent)
    reference = link.sampled_volts(straight, rows - skew_ps * PS, sent)
    assert np.allclose(shifted, reference, atol=1e-9)
    assert np.allclose(shifted - link.sampled_volts(straight, rows, sent), -1e-3 * skew_ps, atol=1e-9)


def test_duty_error_moves_odd_slicer_only():
    case = make_case(duty=3 * PS)
    sampler = link.Link(case, streams())
    sampler.start([0] * 8)
    instants = sampler.instants(0)[0]
    base = 100 * PS + np.arange(32) * UI
    assert np.allclose(instants[0::2], base[0::2]) and np.allclose(instants[1::2], base[1::2] + 3 * PS)


# ---------------------------------------------------------------------------
# Wrap slip
# ---------------------------------------------------------------------------
def test_wrap_forward_slips_two_symbols():
    sampler = link.Link(make_case(), streams())
    sampler.start([63] * 8)
    before = sampler.instants(1)[0]
    sampler.follow(0, 0)
    after = sampler.instants(1)[0]
    assert sampler.turns[0] == 1
    # the edge moves on by one code step, and the decisions now read two symbols later
    assert np.allclose(after - before, 2 * UI / 64)
    sampler.follow(0, 63)
    assert sampler.turns[0] == 0
    # a start code loaded far away slips nothing
    sampler.follow(0, 30)
    sampler.follow(0, 0)
    assert sampler.turns[0] == 0


def test_wrap_stream_moves_by_two_bits():
    sent = streams()
    sampler = link.Link(make_case(), sent)
    sampler.start([63] * 8)
    sampler.follow(0, 0)
    sampler.follow(0, 63)
    sampler.follow(0, 0)
    data = sampler.word(0, [0] * 8, [10] * 8)[0]
    assert np.array_equal(data[0], sent[0][2:34])


# ---------------------------------------------------------------------------
# Seeded noise and jitter
# ---------------------------------------------------------------------------
def test_noise_is_seeded():
    case = make_case()
    case["noise_v_rms"] = 0.05
    case["jitter_s_rms"] = 0.5 * PS

    def run(seed):
        sampler = link.Link(case, streams(), seed=seed)
        sampler.start([0] * 8)
        return sampler.word(0, [0] * 8, [10] * 8)

    first, again, other = run(3), run(3), run(4)
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    assert not np.array_equal(first[2], other[2])


# ---------------------------------------------------------------------------
# Refused cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("damage", [
    lambda case: case.pop("dac_v"),
    lambda case: case.pop("phase_s"),
    lambda case: case["bits"][3].pop("t0_s"),
    lambda case: case["bits"].pop(),
    lambda case: case.__setitem__("format", "tercel-case-0"),
    lambda case: case.__setitem__("phase_s", case["phase_s"][:63]),
    lambda case: case["dac_v"].__setitem__(5, float("nan")),
    lambda case: case["dac_v"].__setitem__(5, "0.01"),
    lambda case: case.__setitem__("dac_v", case["dac_v"][::-1]),
    lambda case: case["bits"][2].__setitem__("asym_v", case["bits"][2]["asym_v"][:-1]),
    lambda case: case.__setitem__("ui_s", 0.0),
    lambda case: case.__setitem__("noise_v_rms", -1e-3),
    lambda case: case.__setitem__("phase", []),
    lambda case: case["bits"][5].update({name: case["bits"][5][name] + [0.0] for name in link.BIT_RESPONSES}),
])
def test_garbled_case_is_refused(damage):
    case = copy.deepcopy(make_case())
    damage(case)
    with pytest.raises(link.CaseError):
        link.validate(case)


def test_file_that_is_not_json_is_refused(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(make_case())[:-20])
    with pytest.raises(link.CaseError):
        link.load(path)


def test_bad_codes_and_streams_are_refused():
    with pytest.raises(link.CaseError):
        link.Link(make_case(), streams()[:7])
    sampler = link.Link(make_case(), streams())
    with pytest.raises(link.CaseError):
        sampler.start([64] * 8)
    with pytest.raises(link.CaseError):
        sampler.word(0, [0] * 8, [-1] * 8)


# ---------------------------------------------------------------------------
# Tabled sampler
# ---------------------------------------------------------------------------
def test_table_reads_as_the_direct_sum():
    pulse = ramp()
    xtalk = list(0.3 * np.array(ramp()))
    case = link.validate(make_case(pulse=pulse, xtalk_a=xtalk, skews=[2 * PS * bit for bit in range(8)], duty=1 * PS))
    sampler = link.Link(case, streams())
    assert sampler.table is not None
    rng = np.random.default_rng(4)
    for word in rng.integers(0, 5000, 20):
        sampler.codes = [int(code) for code in rng.integers(0, 64, 8)]
        sampler.turns = [int(turn) for turn in rng.integers(-3, 4, 8)]
        instants = sampler.instants(int(word))
        direct = link.sampled_volts(case, instants, sampler.streams, 0.9)
        assert np.allclose(sampler.table.volts(case, instants, 0.9), direct, rtol=0, atol=1e-9)
        assert np.ptp(direct) > 1e-3


def test_uneven_grid_falls_back_to_the_direct_sum():
    case = make_case()
    case["dt_s"] = 0.6e-12
    sampler = link.Link(case, streams())
    assert sampler.table is None
    data, _, volts = sampler.word(0, [0] * 8, [10] * 8)
    assert volts.shape == (8, 32)
