# ---------------------------------------------------------------------------
# test_lane_measure.py : lane measurements on a synthetic lane record
# ---------------------------------------------------------------------------
import dataclasses
import pathlib
import sys

import numpy as np
import pytest

from tercel import agreement, prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

VDD = 0.7
STEP = 1e-12
UI = lane.UI
FIRST_EDGE = 100e-12
# Most records send 480 bits over 512 UI, longer than the lane, so that a copy
# lagging by a word still leaves enough bits. The lane's own run stops at LANE_END.
SENT = 480
END = 32.0e-9
LANE_END = lane.START + 8 * lane.FRAMES * lane.UI
LEVEL = 0.1
THRESHOLD = 0.05
GUARD = 0.01


# ---------------------------------------------------------------------------
# Record generator
# ---------------------------------------------------------------------------
def square(t, period, first_rise, ramp=2e-12):
    """Clock with linear ramps centred on its edges, so it crosses mid-rail exactly at them."""
    from_middle = (t - first_rise - period / 4 + period / 2) % period - period / 2
    return VDD * np.clip(0.5 + (period / 4 - np.abs(from_middle)) / ramp, 0.0, 1.0)


def held(t, changes, values):
    index = np.searchsorted(changes, t, side="right") - 1
    return np.where(index >= 0, np.asarray(values, dtype=float)[np.clip(index, 0, None)], 0.0) * VDD


@dataclasses.dataclass
class Plan:
    """What each stage of the synthetic lane does to the bits it passes on."""
    levels: dict = dataclasses.field(default_factory=dict)
    # the data at the slicer input lags the clock edges by this much
    delay: float = 0.0
    slicer_flips: tuple = ()
    error_flips: tuple = ()
    # the synthetic error slicer reads 1 above -error_threshold
    error_threshold: float = THRESHOLD
    # copy faults, keyed by (kind, stage, slicer): a lag in own decisions, flipped positions, a stuck output
    lag: dict = dataclasses.field(default_factory=dict)
    flips: dict = dataclasses.field(default_factory=dict)
    stuck: dict = dataclasses.field(default_factory=dict)


def copy_outputs(t, edges, bits, reads, window, outputs, change, lag, flips, stuck, lead=100e-12):
    """Outputs of a copy whose read r holds the own decisions made in the window ending lead before reads[r]."""
    groups = []
    for read in reads:
        # 1 fs keeps an edge that lies on the window's start inside it, whatever the rounding
        start = read - window - lead - 1e-15
        chosen = np.flatnonzero((edges >= start) & (edges < start + window))
        groups.append(np.arange(chosen[0], chosen[0] + outputs) + lag)
    values = np.array([[bits[index] if index < bits.size else 0 for index in group] for group in groups])
    for read, position in flips:
        values[read, position] ^= 1
    nets = [held(t, reads + change, values[:, position]) for position in range(outputs)]
    for position in stuck:
        nets[position] = np.zeros_like(t)
    return nets


def lane_record(victim, plan=None, word_phase=0.0, end=END, leads=(-0.21e-9, 0.16e-9)):
    """Synthetic lane record up to end.

    word_phase moves the 2 GHz and 500 MHz clocks together, with the copies they show, and leads holds the
    time from the last decision of an rx_des group and of a word to the clock edge that shows it."""
    plan = plan or Plan()
    t = np.arange(0.0, end, STEP)
    edges = FIRST_EDGE + UI * np.arange(int((end - FIRST_EDGE) / UI))
    sent = victim[np.arange(edges.size) % victim.size]

    # slicer input and decisions
    levels = np.where(sent == 1, LEVEL, -LEVEL)
    for index, value in plan.levels.items():
        levels[index] = value
    v = np.interp(t, edges + plan.delay, levels)
    decided = sent.copy()
    for index in plan.slicer_flips:
        decided[index] ^= 1
    samples = (levels > -plan.error_threshold).astype(np.uint8)
    for index in plan.error_flips:
        samples[index] ^= 1

    record = {"time": t, "v(dp)": VDD / 2 + v / 2, "v(dn)": VDD / 2 - v / 2,
              "v(ck)": square(t, 2 * UI, FIRST_EDGE), "v(ckb)": square(t, 2 * UI, FIRST_EDGE + UI),
              "v(ck2)": square(t, 8 * UI, 300e-12 + word_phase), "v(ck05)": square(t, 32 * UI, 600e-12 + word_phase)}
    for name in lane.SUPPLIES.values():
        record[f"i({name})"] = np.full(t.size, -1e-4)

    des_reads = 300e-12 + word_phase + 8 * UI * np.arange(int(end / (8 * UI)))
    word_reads = 1.6e-9 + word_phase + 32 * UI * np.arange(int((end - 1.6e-9 - word_phase) / (32 * UI)) + 1)
    des_reads, word_reads = des_reads[des_reads < end], word_reads[word_reads < end]
    for kind, bits in (("d", decided), ("e", samples)):
        for number in (0, 1):
            own = edges[number::2]
            record[f"v(s{kind}{number})"] = held(t, own + 30e-12, bits[number::2])
            key = (kind, "des", number)
            nets = copy_outputs(t, own, bits[number::2], des_reads, 8 * UI, 4, 50e-12, plan.lag.get(key, 0),
                                plan.flips.get(key, ()), plan.stuck.get(key, ()), leads[0])
            for j in range(4):
                record[f"v(q{kind}{number}_{j})"] = nets[j]
            if kind == "e":
                continue
            key = (kind, "word", number)
            nets = copy_outputs(t, own, bits[number::2], word_reads, 32 * UI, 16, 200e-12, plan.lag.get(key, 0),
                                plan.flips.get(key, ()), plan.stuck.get(key, ()), leads[1])
            # only the word registers that the deck runs in full have outputs
            for position in range(16):
                if position % 4 in lane.FULL_WORDS:
                    record[f"v(w{kind}{number}_{position % 4}{position // 4})"] = nets[position]
    return record


def measure(plan=None, aperture=0.0):
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    return lane.measure_lane(lane_record(victim, plan), victim, VDD, THRESHOLD, GUARD, aperture)


# ---------------------------------------------------------------------------
# Clean record
# ---------------------------------------------------------------------------
def test_clean_record_passes():
    result = measure()
    assert result.errors == 0
    # 26 words of 16 decisions reach every copy, and the word stage holds a quarter of them
    assert lane.FULL_WORDS == (0,)
    assert result.compared == 416 > lane.COMPARED
    assert result.checks["word_bits"] == 104
    assert result.checks["decisions_compared"] == result.checks["slicer_bits"] > result.compared
    assert result.height == pytest.approx(2 * LEVEL, abs=4e-3)
    assert result.width.width == pytest.approx(UI, abs=2e-12)
    assert result.margin is not None and result.margin > 0
    assert all(value == 0 for name, value in result.checks.items() if name.endswith(("errors", "mismatches")))
    assert result.checks["error_samples_judged"] > 100


# ---------------------------------------------------------------------------
# Copies out of step
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("stage, lag", [("word", 16), ("des", 4)])
def test_lag_between_slicers_fails(stage, lag):
    result = measure(Plan(lag={("d", stage, 1): lag}))
    # about half of the lagging slicer's bits held at that stage read wrong
    assert result.errors == result.checks[f"{stage}_errors"] > result.checks[f"{stage}_bits"] // 8


def test_same_lag_on_both_slicers_is_clean():
    result = measure(Plan(lag={("d", "word", 0): 16, ("d", "word", 1): 16}))
    assert result.errors == 0
    result = measure(Plan(lag={("d", "des", 0): 4, ("d", "des", 1): 4, ("e", "des", 0): 4, ("e", "des", 1): 4}))
    assert result.errors == 0


def test_error_copy_out_of_step_with_data_copy_fails():
    result = measure(Plan(lag={("e", "des", 0): 4, ("e", "des", 1): 4}))
    assert result.errors > lane.COMPARED // 8


def test_error_copies_end_at_the_deserialiser():
    result = measure(Plan(flips={("e", "des", 0): ((27, 1),)}))
    assert "error_word_errors" not in result.checks
    assert result.checks["error_des_errors"] == 1


def test_copy_that_aligns_nowhere_fails_although_words_align():
    stuck = {("d", "des", 0): range(4), ("d", "des", 1): range(4)}
    result = measure(Plan(stuck=stuck))
    assert result.checks["des_lock"] == 0
    assert "word_lock" not in result.checks
    assert result.errors == result.compared == result.checks["decisions_compared"]


def test_stuck_output_counts_errors():
    result = measure(Plan(stuck={("d", "des", 1): (2,)}))
    assert lane.COMPARED // 32 < result.errors < lane.COMPARED // 8
    assert result.errors == result.checks["des_errors"]


def test_stuck_word_output_counts_errors():
    # one of the 8 held word outputs low reads wrong on about half of its 13 words
    result = measure(Plan(stuck={("d", "word", 0): (8,)}))
    assert 2 < result.errors == result.checks["word_errors"] < 13


def test_record_without_a_full_word_output_fails():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim)
    del record["v(wd1_02)"]
    with pytest.raises(lane.LaneError):
        lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, DELAY)


def test_word_copy_holds_no_pin_load_position():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    assert "v(wd0_10)" not in lane_record(victim)
    result = measure()
    assert result.checks["word_bits"] * 4 == result.compared


# ---------------------------------------------------------------------------
# Single bit errors
# ---------------------------------------------------------------------------
# Edge 240 is decided near 15 ns and read by des 29 and word 6, inside the compared span. Word
# positions 0, 4, 8 and 12 come from the full word register behind des output 0.
@pytest.mark.parametrize("plan, stage", [
    (Plan(slicer_flips=(240,)), "slicer_errors"),
    (Plan(flips={("d", "des", 0): ((27, 1),)}), "des_errors"),
    (Plan(flips={("d", "word", 1): ((6, 4),)}), "word_errors"),
    (Plan(flips={("d", "word", 0): ((6, 12),)}), "word_errors"),
    (Plan(flips={("e", "des", 1): ((27, 2),)}), "error_des_errors"),
])
def test_one_flipped_bit_is_one_error(plan, stage):
    result = measure(plan)
    assert result.errors == 1
    assert result.checks[stage] == 1


# Edge 30 is decided near 2 ns, and des read 5 near 3.3 ns, both before the first word copy.
@pytest.mark.parametrize("plan, stage", [
    (Plan(slicer_flips=(30,)), "slicer_errors"),
    (Plan(flips={("d", "des", 0): ((5, 1),)}), "des_errors"),
    (Plan(flips={("e", "des", 1): ((5, 2),)}), "error_des_errors"),
])
def test_flip_before_the_word_copies_is_one_error(plan, stage):
    result = measure(plan)
    assert result.errors == 1
    assert result.checks[stage] == 1


# Copy timing of the tt lane record: an rx_des group shown on a ck2 rise holds
# decisions up to 0.21 ns after it, and a word shown on a ck05 fall those up to
# 0.16 ns before it, with ck05 falling 0.31 ns after a ck2 rise. The phase sweeps
# the dividers' start over one word.
LANE_LEADS = (-0.21e-9, 0.16e-9)
PHASES = [0.0, 0.05e-9, 0.39e-9, 0.399e-9, 0.4e-9, 0.6e-9, 1.0e-9, 1.5e-9, 1.99e-9]


@pytest.mark.parametrize("phase", PHASES)
def test_lane_length_holds_twelve_words_at_every_divider_phase(phase):
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim, word_phase=phase, end=LANE_END, leads=LANE_LEADS)
    result = lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, 0.0)
    assert result.errors == 0
    assert result.compared >= lane.COMPARED
    assert result.checks["des_bits"] >= result.compared and result.checks["slicer_bits"] >= result.compared


def test_a_shorter_run_misses_the_twelfth_word():
    # at the latest phase the twelfth word is read 0.1 ns before the lane's run stops
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim, word_phase=0.399e-9, end=LANE_END - 0.2e-9, leads=LANE_LEADS)
    with pytest.raises(lane.LaneError, match="reached every copy"):
        lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, 0.0)


def test_every_decision_of_the_record_is_compared():
    result = measure()
    # decisions from 1.5 ns to the last bit sent, one a UI
    first = int(np.ceil((lane.SETTLE - FIRST_EDGE) / UI))
    assert result.checks["decisions_compared"] == SENT - first
    assert result.checks["des_bits"] < result.checks["decisions_compared"]
    assert result.checks["word_bits"] < result.checks["des_bits"]
    assert result.instants.size == result.sent.size == result.checks["decisions_compared"]


def first(victim, bit, start=240):
    return start + int(np.argmax(victim[start:] == bit))


def test_flipped_error_sample_is_counted_apart_from_bit_errors():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    result = measure(Plan(error_flips=(first(victim, 0),)))
    assert result.errors == 0
    assert result.checks["error_slicer_errors"] == 1
    assert result.checks["error_sample_disagree_pct"] == pytest.approx(100 / result.checks["error_samples_judged"])


def test_error_sample_inside_guard_is_not_judged():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    zero = first(victim, 0)
    result = measure(Plan(levels={zero: -THRESHOLD - GUARD / 2}, error_flips=(zero,)))
    assert result.checks["error_slicer_errors"] == 0
    result = measure(Plan(levels={zero: -THRESHOLD - 2 * GUARD}, error_flips=(zero,)))
    assert result.errors == 0 and result.checks["error_slicer_errors"] == 1


# ---------------------------------------------------------------------------
# Error samples at the -1 level
# ---------------------------------------------------------------------------
def spread_zeros(victim, low=-0.075, high=-0.025):
    """Zeros from 240 on spread over low to high, so a threshold that moves by a step changes some samples."""
    return {index: low + (high - low) * ((37 * index) % 101) / 100
            for index in range(240, 470) if victim[index] == 0}


def test_zeros_pass_at_the_threshold_of_their_slicer():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    result = measure(Plan(levels=spread_zeros(victim)))
    assert result.errors == 0 and result.checks["error_samples_judged"] > 100
    assert result.checks["error_sample_disagree_pct"] == 0


@pytest.mark.parametrize("steps", [-2, 2])
def test_threshold_two_steps_off_fails(steps):
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim, Plan(levels=spread_zeros(victim)))
    result = lane.measure_lane(record, victim, VDD, THRESHOLD + steps * GUARD, GUARD, 0.0)
    assert result.errors == 0
    assert result.checks["error_sample_disagree_pct"] > 2


def test_threshold_of_the_wrong_sign_fails():
    # the slicer decides zeros at -T, so a +T reading disagrees on every zero below it
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    result = measure(Plan(levels=spread_zeros(victim), error_threshold=-THRESHOLD))
    assert result.checks["error_sample_disagree_pct"] > 10


def test_ones_do_not_move_the_judgement():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    ones = [index for index in range(240, 470) if victim[index] == 1]
    clean = measure(Plan(levels=spread_zeros(victim)))
    result = measure(Plan(levels={**spread_zeros(victim), ones[0]: THRESHOLD + 2 * GUARD}, error_flips=tuple(ones)))
    assert result.checks["error_samples_judged"] == clean.checks["error_samples_judged"]
    assert result.checks["error_slicer_errors"] == 0


# ---------------------------------------------------------------------------
# Closed eye
# ---------------------------------------------------------------------------
def test_closed_eye_gives_no_margin():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    one = 100 + int(np.argmax(victim[100:] == 1))
    result = measure(Plan(levels={one: -1.2 * LEVEL}))
    assert result.height < 0
    assert result.width.width == 0
    assert result.margin is None


LAGGING_FIGURES = Plan(delay=8e-12)
MODEL = agreement.EyeAt(0.0, -UI / 2, UI / 2, 0.2)
WORST = agreement.EyeAt(0.0, -20e-12, 25e-12, 0.15)


def test_closed_eye_prints_no_margin():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    one = 100 + int(np.argmax(victim[100:] == 1))
    closed = lane.lane_figures(measure(Plan(levels={one: -1.2 * LEVEL})), MODEL, WORST)
    assert "timing_margin_ps" not in closed and "model_timing_margin_error_pct" not in closed
    assert "model_early_edge_error_ps" not in closed
    assert closed["eye_width_ui"] == 0
    clean = lane.lane_figures(measure(), MODEL, WORST)
    assert clean["timing_margin_ps"] == pytest.approx(clean["eye_width_ui"] * UI / 2 * 1e12
                                                      - lane.peak.TIMING_ALLOWANCE * 1e12, abs=1.0)


# ---------------------------------------------------------------------------
# Agreement figures
# ---------------------------------------------------------------------------
def test_agreement_figures_compare_like_with_like():
    result = measure(LAGGING_FIGURES, aperture=0.0)
    # the lane's eye runs from 8 ps - UI/2 to 8 ps + UI/2 about its instants
    model = agreement.EyeAt(0.0, -UI / 2 + 6e-12, UI / 2 + 9e-12, 0.18)
    figures = lane.lane_figures(result, model, WORST)
    assert figures["model_early_edge_error_ps"] == pytest.approx(-2.0, abs=0.5)
    assert figures["model_late_edge_error_ps"] == pytest.approx(1.0, abs=0.5)
    lane_margin = UI / 2 - 8e-12 - lane.peak.TIMING_ALLOWANCE
    model_margin = UI / 2 - 6e-12 - lane.peak.TIMING_ALLOWANCE
    assert figures["timing_margin_ps"] == pytest.approx(lane_margin * 1e12, abs=0.5)
    assert figures["model_timing_margin_ps"] == pytest.approx(model_margin * 1e12, abs=1e-6)
    assert figures["model_timing_margin_error_pct"] == pytest.approx(
        100 * abs(model_margin - result.margin) / result.margin, abs=1e-6)
    assert figures["model_eye_height_error_pct"] == pytest.approx(100 * abs(0.18 - result.height) / result.height)
    # the worst case is printed beside them and enters no agreement
    assert figures["model_worst_eye_height_mv"] == pytest.approx(150)
    assert figures["model_worst_timing_margin_ps"] == pytest.approx(20 - lane.peak.TIMING_ALLOWANCE * 1e12)
    assert figures["model_worst_early_ps"] == pytest.approx(-20)


def test_closed_model_eye_leaves_its_margin_out():
    closed = agreement.EyeAt(0.0, None, None, -0.01)
    figures = lane.lane_figures(measure(), closed, closed)
    assert "model_timing_margin_error_pct" not in figures and "model_worst_timing_margin_ps" not in figures
    assert figures["model_eye_height_error_pct"] > 100


def test_zero_lane_height_cannot_anchor_an_agreement():
    with pytest.raises(lane.LaneError):
        lane.percent_error(0.1, 0.0)


# ---------------------------------------------------------------------------
# Sampling instant
# ---------------------------------------------------------------------------
DELAY = 8e-12
LAGGING = Plan(delay=DELAY)
PS = 1e-12


def test_eye_is_read_at_crossing_plus_aperture():
    result = measure(LAGGING, aperture=DELAY)
    assert result.height == pytest.approx(2 * LEVEL, abs=4e-3)
    assert result.width.left == pytest.approx(-UI / 2, abs=0.5 * PS)
    assert result.width.right == pytest.approx(UI / 2, abs=0.5 * PS)
    assert result.margin == pytest.approx(UI / 2 - lane.peak.TIMING_ALLOWANCE, abs=0.5 * PS)


def test_instant_before_the_data_centre_is_nearer_the_early_edge():
    result = measure(LAGGING, aperture=0.0)
    assert result.width.left == pytest.approx(DELAY - UI / 2, abs=0.5 * PS)
    assert result.width.right == pytest.approx(DELAY + UI / 2, abs=0.5 * PS)
    assert result.margin == pytest.approx(UI / 2 - DELAY - lane.peak.TIMING_ALLOWANCE, abs=0.5 * PS)
    assert result.height < 2 * LEVEL - 0.02


def test_instant_after_the_data_centre_is_nearer_the_late_edge():
    result = measure(LAGGING, aperture=2 * DELAY)
    assert result.width.left == pytest.approx(-DELAY - UI / 2, abs=0.5 * PS)
    assert result.width.right == pytest.approx(UI / 2 - DELAY, abs=0.5 * PS)
    assert result.margin == pytest.approx(UI / 2 - DELAY - lane.peak.TIMING_ALLOWANCE, abs=0.5 * PS)


def test_error_sample_is_judged_at_the_instant():
    # an isolated zero just below the -1 level reads above it at the clock crossing
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    zero = next(k for k in range(240, 400) if victim[k - 1:k + 2].tolist() == [1, 0, 1])
    plan = Plan(levels={zero: -THRESHOLD - 2 * GUARD}, delay=12e-12)
    assert measure(plan, aperture=12e-12).checks["error_slicer_errors"] == 0
    result = measure(plan, aperture=0.0)
    assert result.checks["error_slicer_errors"] == 1 and result.errors == 0


def test_record_without_clock_fails():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim)
    del record["v(ckb)"]
    with pytest.raises(lane.LaneError):
        lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, DELAY)


@pytest.mark.parametrize("aperture", [float("nan"), -DELAY, UI])
def test_aperture_out_of_range_fails(aperture):
    with pytest.raises(lane.LaneError):
        measure(aperture=aperture)


def test_no_judged_sample_gives_no_disagreement_figure():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    # every zero lies inside the guard about a threshold at the data level
    result = lane.measure_lane(lane_record(victim), victim, VDD, LEVEL, 2 * GUARD, 0.0)
    assert result.checks["error_samples_judged"] == 0
    assert "error_sample_disagree_pct" not in result.checks


# ---------------------------------------------------------------------------
# Energy lines
# ---------------------------------------------------------------------------
def test_energy_lines_follow_their_supplies():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim)
    record["i(vserck)"] = np.full(record["time"].size, -3e-4)
    blocks = lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, 0.0).per_bit.blocks
    assert set(blocks) == set(lane.SUPPLIES)

    # 0.1 mA for one UI a bit, the clock lane shared over eight bits
    assert blocks["serialiser"] == pytest.approx(VDD * 1e-4 * UI * 1e12, rel=1e-3)
    assert blocks["serialiser_clocks"] == pytest.approx(3 * blocks["serialiser"], rel=1e-9)
    assert blocks["clock_lane"] == pytest.approx(blocks["serialiser"] / 8, rel=1e-9)


def test_record_without_serialiser_clock_current_fails():
    victim = prbs.prbs7(SENT, lane.SEED_VICTIM)
    record = lane_record(victim)
    del record["i(vserck)"]
    with pytest.raises(KeyError):
        lane.measure_lane(record, victim, VDD, THRESHOLD, GUARD, 0.0)
