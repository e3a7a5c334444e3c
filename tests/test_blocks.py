# ---------------------------------------------------------------------------
# test_blocks.py : readers of the model's block runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import blocks, lanemodel, picode

UI = blocks.UI
PS = 1e-12


# ---------------------------------------------------------------------------
# Pulse record
# ---------------------------------------------------------------------------
def bump(time, centre, amplitude):
    return amplitude * np.clip(1 - np.abs(time - centre) / UI, 0, None)


def pulse_record(high=0.095, low=-0.093, plus=0.19, minus=0.18, talk_a=0.006, talk_b=-0.004):
    """Synthetic slicer input of the pulse pattern with triangular responses peaking 1.5 UI after each slot."""
    time = np.arange(0.0, blocks.slot(blocks.PULSE_SLOTS), 0.5 * PS)
    record = np.full(time.size, low)
    record += (high - low) * np.clip((time - blocks.slot(blocks.ONES_FROM) - 0.5 * UI) / (2 * UI), 0, 1)
    record -= (high - low) * np.clip((time - blocks.slot(blocks.ZEROS_FROM) - 0.5 * UI) / (2 * UI), 0, 1)
    peak = 1.5 * UI
    record -= bump(time, blocks.slot(blocks.MINUS_SLOT) + peak, minus)
    record += bump(time, blocks.slot(blocks.PLUS_SLOT) + peak, plus)
    record += bump(time, blocks.slot(blocks.NEIGHBOUR_A_SLOT) + peak, talk_a)
    record += bump(time, blocks.slot(blocks.NEIGHBOUR_B_SLOT) + peak, talk_b)
    return time, record


def test_pulse_reader_separates_every_response():
    responses = blocks.read_pulses(*pulse_record())
    at_peak = np.argmin(np.abs(responses.time - 1.5 * UI))
    assert responses.plus[at_peak] == pytest.approx(0.19, abs=1e-3)
    assert responses.minus[at_peak] == pytest.approx(0.18, abs=1e-3)
    assert responses.neighbour_a[at_peak] == pytest.approx(0.006, abs=1e-4)
    assert responses.neighbour_b[at_peak] == pytest.approx(-0.004, abs=1e-4)
    assert responses.pulse[at_peak] == pytest.approx(0.0925, abs=1e-3)
    assert responses.asymmetry[at_peak] == pytest.approx(0.0025, abs=2e-4)
    assert responses.midpoint == pytest.approx(0.001, abs=1e-5)
    assert responses.asymmetry_pct == pytest.approx(100 * 0.01 / 0.185, rel=1e-3)
    assert responses.rise[-1] == pytest.approx(1.0) and responses.fall[-1] == pytest.approx(1.0)
    # both steps cross halfway 1.5 UI after their slots
    assert np.interp(0.5, responses.rise, responses.time) == pytest.approx(1.5 * UI, abs=0.5 * PS)
    assert np.interp(0.5, responses.fall, responses.time) == pytest.approx(1.5 * UI, abs=0.5 * PS)


def test_responses_are_read_from_the_settled_low():
    # the run settles from its start over the first slots, 2 mV high at slot 5
    time, record = pulse_record()
    record = record + 0.02 * np.exp(-(time - blocks.slot(0)) / (2.4 * UI))
    responses = blocks.read_pulses(time, record)
    assert responses.low == pytest.approx(-0.093, abs=1e-5)
    late = responses.time > 4 * UI
    assert np.abs(responses.neighbour_a[late]).max() < 1e-5
    assert np.abs(responses.neighbour_b[late]).max() < 1e-5


def test_next_pulse_is_cut_from_the_window():
    responses = blocks.read_pulses(*pulse_record(talk_a=0.05, talk_b=-0.05))
    cut = responses.time >= (blocks.NEIGHBOUR_A_SLOT - blocks.PLUS_SLOT - 1) * UI
    assert np.all(responses.plus[cut] == 0) and np.all(responses.neighbour_a[cut] == 0)
    at_peak = np.argmin(np.abs(responses.time - 1.5 * UI))
    assert responses.neighbour_a[at_peak] == pytest.approx(0.05, rel=1e-2)
    assert responses.neighbour_b[at_peak] == pytest.approx(-0.05, rel=1e-2)


def test_pulse_asymmetry_keeps_its_sign():
    responses = blocks.read_pulses(*pulse_record(plus=0.18, minus=0.19))
    assert responses.asymmetry_pct == pytest.approx(-100 * 0.01 / 0.185, rel=1e-3)


def test_short_or_garbled_pulse_record_fails():
    time, record = pulse_record()
    with pytest.raises(blocks.BlockError):
        blocks.read_pulses(time[: time.size // 2], record[: time.size // 2])
    with pytest.raises(blocks.BlockError):
        blocks.read_pulses(time[::-1], record)
    garbled = record.copy()
    garbled[100] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.read_pulses(time, garbled)


def test_inverted_pulse_record_fails():
    time, record = pulse_record()
    with pytest.raises(blocks.BlockError):
        blocks.read_pulses(time, -record)


def test_pulse_pattern_holds_each_pulse_once():
    victim, neighbour_a, neighbour_b = blocks.pulse_pattern()
    assert victim[blocks.MINUS_SLOT] == 0 and victim[blocks.MINUS_SLOT - 1] == victim[blocks.MINUS_SLOT + 1] == 1
    assert victim[blocks.PLUS_SLOT] == 1 and victim[blocks.PLUS_SLOT - 1] == victim[blocks.PLUS_SLOT + 1] == 0
    assert np.flatnonzero(neighbour_a).tolist() == [blocks.NEIGHBOUR_A_SLOT]
    assert np.flatnonzero(neighbour_b).tolist() == [blocks.NEIGHBOUR_B_SLOT]
    assert ".tran 2p" in blocks.pulse_sources(0.7)


# ---------------------------------------------------------------------------
# Phase table and DAC transfer
# ---------------------------------------------------------------------------
def table_text(rows):
    return " code delay_ps step_ps\n" + "".join(f" {code:.1f} {delay:.4f} 2.0\n" for code, delay in rows)


def test_phase_table_reads_64_codes_in_seconds():
    table = blocks.read_phase_table(table_text([(code, 150 + 2 * code) for code in range(64)]))
    assert table[0] == pytest.approx(150 * PS) and table[63] == pytest.approx(276 * PS)


@pytest.mark.parametrize("rows", [
    [(code, 150.0) for code in range(63)],
    [(code, 150.0) for code in range(64)] + [(5, 151.0)],
    [(code, 150.0) for code in range(63)] + [(63.5, 150.0)],
])
def test_incomplete_phase_table_fails(rows):
    with pytest.raises(blocks.BlockError):
        blocks.read_phase_table(table_text(rows))


def test_garbled_phase_line_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_phase_table(table_text([(code, 150.0) for code in range(64)]) + " 12 abc\n")


def string_figures(outputs_mv):
    return {f"string_mv_code{code}": value for code, value in enumerate(outputs_mv)}


def bisected_figures(thresholds_mv, outputs_mv):
    found = {}
    for code, value in thresholds_mv.items():
        found[f"threshold_mv_code{code}"] = value
        found[f"bisected_string_mv_code{code}"] = outputs_mv[code]
    return found


# a string whose output bends, so placing codes by output and by code differ by a factor of 2 at code 16
BENT = [0.06 * code ** 2 + 0.01 * code for code in range(64)]


def test_dac_transfer_places_codes_by_the_string_output():
    transfer = blocks.read_dac_transfer(string_figures(BENT), bisected_figures({0: 0.0, 32: 64.0, 63: 200.0}, BENT))
    assert transfer.shape == (64,)
    assert transfer[0] == pytest.approx(0.0) and transfer[32] == pytest.approx(0.064)
    assert transfer[63] == pytest.approx(0.2)
    assert transfer[16] == pytest.approx(0.064 * BENT[16] / BENT[32])
    assert transfer[16] == pytest.approx(0.0162, abs=2e-4)


def test_small_monotonic_transfer_is_read():
    small = [0.7 * code for code in range(64)]
    transfer = blocks.read_dac_transfer(string_figures(small), bisected_figures({0: -0.5, 24: 10.0, 63: 40.0}, small))
    assert np.all(np.diff(transfer) > 0) and transfer[63] == pytest.approx(0.04)
    figures = blocks.dac_figures(transfer, 0.1)
    assert figures["dac_monotonic"] == 1 and figures["dac_range_ratio"] < 0.4
    # a level above the whole range pins the model's code at 63 rather than failing
    assert lanemodel.dac_code(0.09, transfer) == 63


def test_dac_transfer_refuses_a_missing_or_garbled_string_code():
    found = string_figures(BENT)
    del found["string_mv_code26"]
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(found, bisected_figures({0: 0.0, 63: 200.0}, BENT))
    found = string_figures(BENT)
    found["string_mv_code26"] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(found, bisected_figures({0: 0.0, 63: 200.0}, BENT))


def test_dac_transfer_refuses_falling_outputs_or_thresholds():
    falling = list(BENT)
    falling[40] = falling[39] - 0.1
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(falling), bisected_figures({0: 0.0, 63: 200.0}, falling))
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), bisected_figures({0: 0.0, 32: 210.0, 63: 200.0}, BENT))


def test_dac_transfer_refuses_too_few_bisected_codes():
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), bisected_figures({0: 0.0, 32: 64.0}, BENT))


def test_dac_decks_that_disagree_fail():
    found = bisected_figures({0: 0.0, 32: 64.0, 63: 200.0}, BENT)
    found["bisected_string_mv_code32"] += 1.0
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), found)
    del found["bisected_string_mv_code32"]
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), found)


def pin_figures(found, code, even_mv, odd_mv):
    """Pin differences at 0, 2, ... ps after the clock crossing, rising 1 mV a ps from the given values."""
    for delay in range(0, 17, 2):
        found[f"pin_even_ps{delay}_mv_code{code}"] = even_mv + delay
        found[f"pin_odd_ps{delay}_mv_code{code}"] = odd_mv + delay
    return found


def pinned_figures():
    found = bisected_figures({0: 0.0, 32: 64.0, 63: 200.0}, BENT)
    for code, even, odd in ((0, 1.0, -3.0), (32, 50.0, 40.0), (63, 180.0, 190.0)):
        pin_figures(found, code, even, odd)
    return found


def test_dac_transfer_at_the_sampling_instant_takes_the_mean_of_both_slicers():
    transfer = blocks.read_dac_transfer(string_figures(BENT), pinned_figures(), aperture=7e-12)
    # mean of even and odd at 7 ps after the crossing, in either order of the two
    assert transfer[0] == pytest.approx((1.0 + 7 - 3.0 + 7) / 2 * 1e-3)
    assert transfer[32] == pytest.approx((50.0 + 40.0 + 14) / 2 * 1e-3)
    assert transfer[63] == pytest.approx((180.0 + 190.0 + 14) / 2 * 1e-3)
    static = blocks.read_dac_transfer(string_figures(BENT), pinned_figures())
    assert static[32] == pytest.approx(0.064)


@pytest.mark.parametrize("aperture", [-1e-12, 17e-12, float("nan")])
def test_dac_transfer_refuses_an_aperture_outside_the_instants(aperture):
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), pinned_figures(), aperture=aperture)


def test_dac_transfer_refuses_missing_or_garbled_pin_figures():
    found = pinned_figures()
    for name in [name for name in found if name.startswith("pin_odd_") and name.endswith("_code32")]:
        del found[name]
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), found, aperture=7e-12)
    found = pinned_figures()
    found["pin_even_ps6_mv_code63"] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_transfer(string_figures(BENT), found, aperture=7e-12)


# settling: codes at 4 mV a code, each write an exponential with its own time constant
STEP = 4e-3


def settling_record(taus, spike=None):
    codes = blocks.SETTLE_CODES
    writes = blocks.settle_writes()
    t = np.arange(0.0, writes[-1] + blocks.SETTLE_WINDOW, 1e-12)
    output = np.full(t.size, codes[0] * STEP)
    for index, (write, tau) in enumerate(zip(writes, taus)):
        after = t >= write
        start, end = codes[index] * STEP, codes[index + 1] * STEP
        output[after] = end + (start - end) * np.exp(-(t[after] - write) / tau)
    if spike is not None:
        index, height = spike
        output[(t > writes[index] + 1.0e-9) & (t < writes[index] + 1.02e-9)] += height
    return t, output, writes, codes


def test_settling_of_known_exponentials():
    taus = [0.2e-9] * (len(blocks.SETTLE_CODES) - 1)
    figures = blocks.read_settling(*settling_record(taus))
    assert figures["dac_settle_band_mv"] == pytest.approx(4.0, rel=1e-3)
    # 31 to 63 moves 32 bands, so it leaves the band after tau ln 32
    assert figures["dac_settle_ns_31_to_63"] == pytest.approx(0.2 * np.log(32), abs=2e-3)
    assert figures["dac_settle_ns_63_to_0"] == pytest.approx(0.2 * np.log(63), abs=2e-3)
    assert figures["dac_settle_ns_31_to_35"] == pytest.approx(0.2 * np.log(4), abs=2e-3)
    assert figures["dac_settle_ns"] == pytest.approx(0.2 * np.log(63), abs=2e-3)
    assert figures["dac_glitch_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("slow", [2, 5])
def test_settling_takes_the_slowest_write_in_either_order(slow):
    taus = [0.1e-9] * (len(blocks.SETTLE_CODES) - 1)
    taus[slow] = 0.35e-9
    figures = blocks.read_settling(*settling_record(taus))
    codes = blocks.SETTLE_CODES
    delta = abs(codes[slow + 1] - codes[slow])
    assert figures["dac_settle_ns"] == pytest.approx(0.35 * np.log(delta), rel=0.05)


@pytest.mark.parametrize("height", [0.05, -0.05])
def test_settling_reads_a_late_glitch_of_either_sign(height):
    taus = [0.1e-9] * (len(blocks.SETTLE_CODES) - 1)
    figures = blocks.read_settling(*settling_record(taus, spike=(5, height)))
    # a dip counts from code 31's level, 16 mV below code 35's
    expected = 50.0 if height > 0 else 34.0
    assert figures["dac_glitch_mv_31_to_35"] == pytest.approx(expected, abs=0.1)
    assert figures["dac_glitch_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["dac_settle_ns_31_to_35"] == pytest.approx(1.02, abs=2e-3)
    assert figures["dac_settle_ns_31_to_63"] == pytest.approx(0.1 * np.log(32), abs=2e-3)


def test_settling_refuses_a_garbled_or_short_record():
    taus = [0.1e-9] * (len(blocks.SETTLE_CODES) - 1)
    t, output, writes, codes = settling_record(taus)
    bad = output.copy()
    bad[500] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.read_settling(t, bad, writes, codes)
    short = t < writes[-1] + 50e-12
    with pytest.raises(blocks.BlockError):
        blocks.read_settling(t[short], output[short], writes, codes)
    with pytest.raises(blocks.BlockError):
        blocks.read_settling(t, output, writes, codes[:-1])
    with pytest.raises(blocks.BlockError):
        blocks.read_settling(t, output, writes, (31, 32, 31, 60, 1, 31, 35))


def test_settling_refuses_a_write_that_never_settles():
    taus = [0.1e-9] * (len(blocks.SETTLE_CODES) - 1)
    taus[3] = 2e-9
    with pytest.raises(blocks.BlockError):
        blocks.read_settling(*settling_record(taus))


def test_settle_sources_step_each_bit_at_the_writes():
    text = blocks.settle_sources(0.7)
    lines = [line for line in text.splitlines() if line.startswith("Vdac")]
    assert len(lines) == 6 and text.rstrip().splitlines()[-1].startswith(".tran")
    # bit 5 is 0 at code 31, 1 at 32 and 63, and the register input carries its complement
    assert lines[5].startswith("Vdac5_b dac5_b 0 pwl(0p 0.7 50p 0.7 70p 0 ")


def test_dac_figures_of_a_known_transfer():
    figures = blocks.dac_figures(np.arange(64) * 3e-3, 0.1)
    assert figures["dac_full_scale_mv"] == pytest.approx(189.0)
    assert figures["dac_max_step_mv"] == pytest.approx(3.0) and figures["dac_min_step_mv"] == pytest.approx(3.0)
    assert figures["dac_range_ratio"] == pytest.approx(0.189 / 0.135)
    assert figures["dac_largest_level_mv"] == pytest.approx(100.0)
    assert figures["dac_threshold_mv_code10"] == pytest.approx(30.0)
    assert len([name for name in figures if name.startswith("dac_threshold_mv_code")]) == 64


@pytest.mark.parametrize("large, small", [(10, 50), (50, 10)])
def test_largest_and_smallest_steps_found_in_either_order(large, small):
    steps = np.full(63, 3e-3)
    steps[large], steps[small] = 5e-3, 1e-3
    figures = blocks.dac_figures(np.concatenate([[0.0], np.cumsum(steps)]), 0.1)
    assert figures["dac_max_step_mv"] == pytest.approx(5.0)
    assert figures["dac_min_step_mv"] == pytest.approx(1.0)


def test_falling_step_is_not_monotonic():
    thresholds = np.arange(64) * 3e-3
    thresholds[40] = thresholds[38]
    figures = blocks.dac_figures(thresholds, 0.1)
    assert figures["dac_monotonic"] == 0 and figures["dac_min_step_mv"] < 0


@pytest.mark.parametrize("level", [0.0, -0.1, float("nan")])
def test_dac_figures_refuse_a_level_that_is_no_level(level):
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(np.arange(64) * 3e-3, level)


def test_dac_figures_refuse_a_short_transfer():
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(np.arange(63) * 3e-3, 0.1)


# ---------------------------------------------------------------------------
# Slicer clocks
# ---------------------------------------------------------------------------
def square(time, first_rise, high_fraction, period=2 * UI, vdd=0.7, edge=10 * PS):
    phase = (time - first_rise) % period
    level = np.where(phase < high_fraction * period, vdd, 0.0)
    return np.convolve(level, np.ones(int(edge / (0.25 * PS))) / int(edge / (0.25 * PS)), mode="same")


def test_duty_cycle_of_a_40_percent_clock():
    time = np.arange(0.0, 2e-9, 0.25 * PS)
    assert blocks.duty_cycle(time, square(time, 30 * PS, 0.4), 0.7, 100 * PS) == pytest.approx(0.4, abs=2e-3)


def test_duty_cycle_needs_whole_periods():
    time = np.arange(0.0, 300 * PS, 0.25 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.duty_cycle(time, square(time, 30 * PS, 0.4), 0.7, 100 * PS)


@pytest.mark.parametrize("error", [3 * PS, -3 * PS])
def test_odd_delay_keeps_its_sign(error):
    time = np.arange(0.0, 2e-9, 0.25 * PS)
    ck = square(time, 30 * PS, 0.5)
    ckb = square(time, 30 * PS + UI + error, 0.5)
    assert blocks.odd_delay(time, ck, ckb, 0.7, 100 * PS) == pytest.approx(error, abs=0.05 * PS)


def test_odd_delay_refuses_a_missing_ckb():
    time = np.arange(0.0, 2e-9, 0.25 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.odd_delay(time, square(time, 30 * PS, 0.5), np.zeros_like(time), 0.7, 100 * PS)


def test_aperture_lies_between_last_caught_and_first_missed_in_any_order():
    steps = np.array([2.5, 4.0, 5.5, 7.0, 8.5, 10.0]) * PS
    caught = np.array([1, 1, 1, 1, 0, 0])
    assert blocks.read_aperture(steps, caught) == pytest.approx((7.75 * PS, 0.0))
    order = np.array([4, 1, 5, 0, 3, 2])
    assert blocks.read_aperture(steps[order], caught[order]) == pytest.approx((7.75 * PS, 0.0))


def test_aperture_of_a_slicer_with_memory_is_the_middle_of_its_window():
    steps = np.array([2.0, 4.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0]) * PS
    caught = np.array([1, 1, 1, 0, 1, 0, 0, 0])
    aperture, window = blocks.read_aperture(steps, caught)
    assert aperture == pytest.approx(7.5 * PS)
    assert window == pytest.approx(1.0 * PS)


@pytest.mark.parametrize("caught", [[1, 1, 1], [0, 0, 0], [0, 1, 1], [1, 0, 1], [1, 2, 0]])
def test_aperture_refuses_unbracketed_or_reversed_decisions(caught):
    with pytest.raises(blocks.BlockError):
        blocks.read_aperture(np.array([3.0, 6.0, 9.0]) * PS, np.array(caught))


def test_data_sources_step_around_each_crossing():
    line = blocks.data_sources(0.7, [200 * PS, 330 * PS], 1)[0]
    common = 0.671 * 0.7
    assert f"190.000p {common + blocks.APERTURE_SWING:.5f}" in line
    assert f"210.000p {common - blocks.APERTURE_SWING:.5f}" in line
    assert f"340.000p {common + blocks.APERTURE_SWING:.5f}" in line


def test_aperture_sources_cap_the_step():
    lines = blocks.aperture_sources(0.7, [200 * PS, 330 * PS], 900 * PS).rstrip("\n").split("\n")
    assert [line[:5] for line in lines[:2]] == ["Vdatp", "Vdatn"]
    assert "190.000p 0.49470 210.000p 0.44470 320.000p 0.44470 340.000p 0.49470" in lines[0]
    assert "190.000p 0.44470 210.000p 0.49470" in lines[1]
    assert lines[2] == ".tran 1p 900p 0 2p"


# ---------------------------------------------------------------------------
# Serialiser edges
# ---------------------------------------------------------------------------
def serial_record(delays, vdd=0.7, missing=False):
    bits = blocks.edge_pattern()
    time = np.arange(0.0, blocks.slot(len(bits)), 0.25 * PS)
    record = np.full(time.size, bits[0] * vdd)
    transitions = blocks.runs_before(bits)
    if missing:
        transitions = transitions[:-1]
    for k, direction, length in transitions:
        crossing = blocks.slot(k) + 30 * PS + delays.get((direction, length), 0.0)
        ramp = np.clip((time - crossing) / (10 * PS) + 0.5, 0, 1) * vdd
        record = np.where(time > crossing - 5 * PS, ramp if direction else vdd - ramp, record)
    return time, record, bits


def test_edge_pattern_holds_every_run_in_both_directions():
    kinds = {(direction, length) for _, direction, length in blocks.runs_before(blocks.edge_pattern())}
    assert kinds == {(direction, length) for direction in (0, 1) for length in range(1, blocks.LONG_RUN + 1)}


def test_edge_delays_are_read_against_the_long_run_of_each_direction():
    time, record, bits = serial_record({(1, 1): -6 * PS, (0, 2): -4 * PS, (1, 5): 1 * PS})
    delays = blocks.read_edges(time, record, 0.7, bits)
    assert delays[(1, 1)] == pytest.approx(-7 * PS, abs=0.1 * PS)
    assert delays[(0, 2)] == pytest.approx(-4 * PS, abs=0.1 * PS)
    assert delays[(1, 5)] == pytest.approx(0.0, abs=1e-15)
    assert delays[(0, 3)] == pytest.approx(0.0, abs=0.1 * PS)


def test_missing_edge_fails():
    time, record, bits = serial_record({}, missing=True)
    with pytest.raises(blocks.BlockError):
        blocks.read_edges(time, record, 0.7, bits)


def test_edges_before_first_are_not_read():
    # the record starts on the wrong level and crosses over in the first slot
    time, record, bits = serial_record({(1, 1): -6 * PS})
    start = time < blocks.slot(1)
    record[start] = np.where(time[start] < blocks.slot(0), 0.0, record[start])
    with pytest.raises(blocks.BlockError):
        blocks.read_edges(time, record, 0.7, bits)
    delays = blocks.read_edges(time, record, 0.7, bits, blocks.slot(2))
    assert delays[(1, 1)] == pytest.approx(-6 * PS, abs=0.1 * PS)


def test_crossing_pattern_holds_every_serialiser_edge():
    kinds = {(direction, length) for _, direction, length in blocks.runs_before(blocks.crossing_pattern())}
    assert kinds == {(direction, length) for direction in (0, 1) for length in range(1, blocks.LONG_RUN + 1)}


# ---------------------------------------------------------------------------
# Crossings at the slicer input
# ---------------------------------------------------------------------------
def crossing_record(shifts, drop=False):
    """Slicer input of the crossing pattern, every crossing 1.5 UI after its slot plus its class's shift."""
    bits = blocks.crossing_pattern()
    time = np.arange(0.0, blocks.slot(len(bits) + 2), 0.5 * PS)
    record = np.full(time.size, -0.1)
    moves = lanemodel.transitions(bits, blocks.LONG_RUN)
    if drop:
        moves = moves[:-1]
    for k, direction, run, prev in moves:
        crossing = blocks.slot(k) + 1.5 * UI + shifts.get((direction, run, prev), 0.0)
        ramp = np.clip((time - crossing) / (20 * PS), -0.5, 0.5) * 0.2
        record = np.where(time > crossing - 10 * PS, ramp if direction else -ramp, record)
    return time, record, bits


def test_crossing_pattern_sends_every_pair_of_runs_both_ways():
    pairs = blocks.run_pairs()
    assert {(first, second) for first, second in zip(pairs, pairs[1:])} == {
        (first, second) for first in range(1, 6) for second in range(1, 6)}
    kinds = {(direction, run, prev) for _, direction, run, prev in
             lanemodel.transitions(blocks.crossing_pattern(), blocks.LONG_RUN)}
    assert len(kinds) == 50
    assert blocks.crossing_pattern()[:blocks.CROSSING_LEAD].tolist() == [0] * blocks.CROSSING_LEAD


def test_crossings_are_read_for_each_class():
    shifts = {(0, 1, 4): -7 * PS, (1, 1, 1): 5 * PS}
    found = blocks.read_crossings(*crossing_record(shifts))
    assert found[(0, 1, 4)] == pytest.approx(1.5 * UI - 7 * PS, abs=0.1 * PS)
    assert found[(1, 1, 1)] == pytest.approx(1.5 * UI + 5 * PS, abs=0.1 * PS)
    assert found[(0, 1, 1)] == pytest.approx(1.5 * UI, abs=0.1 * PS)


def test_missing_crossing_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_crossings(*crossing_record({}, drop=True))
    time, record, bits = crossing_record({})
    record[1000] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.read_crossings(time, record, bits)
    with pytest.raises(blocks.BlockError):
        blocks.read_crossings(time[:-1], record[1:], bits)


# ---------------------------------------------------------------------------
# Slicer clocks at one code
# ---------------------------------------------------------------------------
def slicer_clocks(crossing, duty, stop=4.5e-9):
    time = np.arange(0.0, stop, 0.25 * PS)

    def clock(first):
        from_middle = (time - first - blocks.PERIOD / 4 + blocks.PERIOD / 2) % blocks.PERIOD - blocks.PERIOD / 2
        return 0.7 * np.clip(0.5 + (blocks.PERIOD / 4 - np.abs(from_middle)) / (10 * PS), 0, 1)

    return time, clock(blocks.START + crossing), clock(blocks.START + crossing + UI + duty)


@pytest.mark.parametrize("crossing, duty", [(94.1 * PS, 3.3 * PS), (45.8 * PS, -1.5 * PS)])
def test_slicer_clock_reads_crossing_and_duty_error(crossing, duty):
    time, ck, ckb = slicer_clocks(crossing, duty)
    found, odd = blocks.read_slicer_clock(time, ck, ckb, 0.7, blocks.CLOCK_CODE_FROM)
    assert found == pytest.approx(crossing, abs=0.1 * PS)
    assert odd == pytest.approx(duty, abs=0.1 * PS)


def test_slicer_clock_refuses_a_missing_or_stuck_ckb():
    time, ck, ckb = slicer_clocks(94.1 * PS, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.read_slicer_clock(time, ck, np.zeros_like(ck), 0.7, blocks.CLOCK_CODE_FROM)
    with pytest.raises(blocks.BlockError):
        blocks.read_slicer_clock(time, ck, ck, 0.7, blocks.CLOCK_CODE_FROM)


@pytest.mark.parametrize("code", [23, 45])
def test_clock_code_sources_hold_the_code(code):
    lines = blocks.clock_code_sources(0.7, code).splitlines()
    therm, si, sq = picode.code_lines(code)
    for j, bit in enumerate(therm):
        assert f"V{f't{j}_b':<9} {f't{j}_b':<8} 0  {0 if bit else 0.7}" in lines
    assert any(line.startswith("Vsi_b") and line.endswith(f"{0 if si else 0.7}") for line in lines)
    assert lines[-1].startswith(".tran")


# ---------------------------------------------------------------------------
# Clock line crosstalk
# ---------------------------------------------------------------------------
def moved_clock(moves, offset=94.1 * PS, stop=4.5e-9):
    """CK whose rises from 3 ns on are moved by moves, one a period, from the ideal grid."""
    time = np.arange(0.0, stop, 0.25 * PS)
    first = int(np.ceil((blocks.CLOCK_CODE_FROM - blocks.START - offset) / blocks.PERIOD))
    rises = blocks.START + offset + blocks.PERIOD * np.arange(first - 4, first + len(moves) + 2)
    rises[4:4 + len(moves)] += moves
    clock = np.zeros_like(time)
    for rise in rises:
        up = np.clip(0.5 + (time - rise) / (10 * PS), 0, 1)
        down = np.clip(0.5 - (time - rise - blocks.PERIOD / 2) / (10 * PS), 0, 1)
        clock = np.maximum(clock, np.minimum(up, down))
    return time, 0.7 * clock


def test_grid_residuals_hold_each_edges_move():
    moves = np.array([0, 1.0, -0.5, 0, 2.0, 0, 0, -1.0, 0, 0, 0.5]) * PS
    time, ck = moved_clock(moves)
    residuals = blocks.grid_residuals(time, ck, 0.7, blocks.CLOCK_CODE_FROM, moves.size)
    assert residuals - residuals[0] == pytest.approx(moves, abs=0.02 * PS)
    assert blocks.edge_spread(residuals) == pytest.approx(3.0 * PS, abs=0.02 * PS)


def test_grid_residuals_refuse_a_missing_rise():
    time, ck = moved_clock(np.zeros(11))
    held = (time > 3.3e-9) & (time < 3.45e-9)
    ck[held] = 0.0
    with pytest.raises(blocks.BlockError):
        blocks.grid_residuals(time, ck, 0.7, blocks.CLOCK_CODE_FROM, 11)
    with pytest.raises(blocks.BlockError):
        blocks.grid_residuals(time, ck, 0.7, blocks.CLOCK_CODE_FROM, 40)


def test_crosstalk_counts_only_what_the_neighbours_add():
    quiet = np.array([0.0, 0.4, -0.3, 0.2, 0.0, -0.4]) * PS
    added = np.array([0.0, 1.5, -0.5, 0.0, 0.5, -0.5]) * PS
    # a common shift of every edge is not jitter
    switching = quiet + added + 3 * PS
    assert blocks.crosstalk_move(switching, quiet) == pytest.approx(1.5 * PS - np.mean(added), abs=1e-16)
    assert blocks.crosstalk_move(quiet, quiet) == 0.0
    # the sign of the move does not matter, its size does
    assert blocks.crosstalk_move(quiet - added, quiet) == pytest.approx(1.5 * PS - np.mean(added), abs=1e-16)


def test_crosstalk_refuses_unmatched_or_missing_edges():
    with pytest.raises(blocks.BlockError):
        blocks.crosstalk_move(np.zeros(5), np.zeros(6))
    with pytest.raises(blocks.BlockError):
        blocks.crosstalk_move(np.array([0.0, np.nan]), np.zeros(2))
    # from the fourth edge on the two runs pair edges a period apart
    edges = blocks.PERIOD * np.arange(6)
    with pytest.raises(blocks.BlockError):
        blocks.crosstalk_move(edges, np.concatenate([edges[1:], [6 * blocks.PERIOD]]) - blocks.PERIOD * (np.arange(6) >= 3))


def test_quiet_clock_sources_hold_the_neighbours_low():
    switching = blocks.clock_code_sources(0.7, 23).splitlines()
    quiet = blocks.clock_code_sources(0.7, 23, quiet=True).splitlines()
    for name in ("Vca", "Vcb"):
        assert any(line.startswith(name) and line.count("p ") > 10 for line in switching)
        line = next(line for line in quiet if line.startswith(name))
        assert line.endswith("pwl(0.00p 0)")
    assert [line for line in switching if not line.startswith(("Vca", "Vcb"))] == \
        [line for line in quiet if not line.startswith(("Vca", "Vcb"))]
