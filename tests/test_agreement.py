# ---------------------------------------------------------------------------
# test_agreement.py : model and transistor eyes on known records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel import agreement, blocks, eye, lanemodel, prbs

UI = blocks.UI
PS = 1e-12
VDD = 0.7
LATENCY = 40 * PS
CLOCK_AFTER = 25 * PS


def lane_record():
    """Data with 20 ps ramps centred on each bit boundary, slicers clocked CLOCK_AFTER the boundaries."""
    victim = prbs.prbs7(agreement.LANE_BITS, agreement.SEED_VICTIM)
    time = np.arange(0.0, blocks.START + LATENCY + (agreement.LANE_BITS + 1) * UI, 0.5 * PS)
    boundaries = blocks.START + LATENCY + np.arange(agreement.LANE_BITS) * UI
    previous = np.concatenate([[2.0 * victim[0] - 1], 2.0 * victim[:-1] - 1]) * 0.1
    points = np.column_stack([boundaries - 10 * PS, boundaries + 10 * PS]).ravel()
    values = np.column_stack([previous, (2.0 * victim - 1) * 0.1]).ravel()
    levels = np.interp(time, points, values)

    # even slicers on CK at even boundaries, odd on CKB, each holding its decision for two UI
    edges = boundaries + CLOCK_AFTER
    ck = np.where((time - edges[0]) % (2 * UI) < UI, VDD, 0.0)
    ckb = np.where((time - edges[1]) % (2 * UI) < UI, VDD, 0.0)
    index = np.clip(np.searchsorted(edges, time) - 1, 0, None)
    held_even = victim[np.clip(index - index % 2, 0, None)] * VDD
    held_odd = victim[np.clip(index - (index + 1) % 2, 0, None)] * VDD
    return {"time": time, "v(dp)": 0.45 + levels / 2, "v(dn)": 0.45 - levels / 2,
            "v(ck)": ck, "v(ckb)": ckb, "v(sd0)": held_even, "v(sd1)": held_odd}


def test_transistor_eye_is_read_at_clock_plus_aperture():
    found = agreement.transistor_eye(lane_record(), VDD, aperture=5 * PS)
    # instants sit 30 ps after each boundary, which is a zero crossing
    assert found.early == pytest.approx(-30 * PS, abs=0.3 * PS)
    assert found.late == pytest.approx(UI - 30 * PS, abs=0.3 * PS)
    assert found.phase == pytest.approx((LATENCY + 30 * PS) % UI, abs=0.3 * PS)
    assert found.height == pytest.approx(0.2, abs=1e-3)


def test_aperture_moves_the_instants_not_the_eye():
    early = agreement.transistor_eye(lane_record(), VDD, aperture=0.0)
    late = agreement.transistor_eye(lane_record(), VDD, aperture=8 * PS)
    assert late.early - early.early == pytest.approx(-8 * PS, abs=0.3 * PS)
    assert late.phase - early.phase == pytest.approx(8 * PS, abs=0.1 * PS)


def test_missing_slicer_output_fails():
    data = lane_record()
    del data["v(sd1)"]
    with pytest.raises(KeyError):
        agreement.transistor_eye(data, VDD, aperture=0.0)


def test_garbled_decisions_fail():
    data = lane_record()
    data["v(sd0)"] = VDD - data["v(sd0)"]
    with pytest.raises(prbs.PrbsError):
        agreement.transistor_eye(data, VDD, aperture=0.0)


def test_slot_phase_wraps_around_the_ui():
    instants = blocks.START + np.array([1, 2, 3]) * UI + np.array([-1.0, 1.0, -1.0]) * PS
    assert min(agreement.slot_phase(instants), UI - agreement.slot_phase(instants)) < 0.5 * PS


def test_beside_moves_a_phase_by_whole_ui_only():
    model = agreement.EyeAt(61 * PS, -30 * PS, 30 * PS, 0.1)
    lane = agreement.EyeAt(1 * PS, -29 * PS, 29 * PS, 0.1)
    moved = agreement.beside(lane, model)
    assert moved.phase == pytest.approx(1 * PS + UI)
    assert agreement.beside(model, moved).phase == pytest.approx(61 * PS)


def test_model_eye_moves_the_instant_onto_the_main_cursor():
    time = np.arange(-3 * UI, 6 * UI, 0.25 * PS)
    pulse = np.clip(1 - np.abs(time - UI) / UI, 0, None)
    zero = np.zeros_like(time)
    channel = lanemodel.Channel(time, pulse, zero, zero, zero)
    for shift in (-2, 0, 3):
        found = agreement.model_eye(channel, UI + 5 * PS + shift * UI, duty_error=0.0)
        assert found.early == pytest.approx(-UI / 2 - 5 * PS, abs=0.1 * PS)
        assert found.late == pytest.approx(UI / 2 - 5 * PS, abs=0.1 * PS)


# ---------------------------------------------------------------------------
# Model over the lane's own bits
# ---------------------------------------------------------------------------
def ideal_edges():
    """Edges crossing halfway 20 ps after their slots, every delay zero, quiet neighbours."""
    time = np.arange(-UI, 11 * UI, 0.25 * PS)
    step = np.clip((time - 20 * PS) / (20 * PS) + 0.5, 0, 1)
    delays = {(direction, run): 0.0 for direction in (0, 1) for run in range(1, 6)}
    zero = np.zeros_like(time)
    return lanemodel.EdgeChannel(time, step, step, 0.1, -0.1, delays, zero, zero)


def test_pattern_eye_is_centred_where_the_instants_meet_the_bit_centres():
    # crossings 20 ps after each slot, so bit centres lie 51.25 ps after their slots
    found = agreement.pattern_eye(ideal_edges(), 40 * PS, 11.25 * PS, duty_error=0.0)
    assert found.early == pytest.approx(-UI / 2, abs=0.3 * PS)
    assert found.late == pytest.approx(UI / 2, abs=0.3 * PS)
    assert found.height == pytest.approx(0.2, abs=1e-3)
    assert found.margin == pytest.approx(UI / 2 - lanemodel.TIMING_ALLOWANCE, abs=0.3 * PS)


@pytest.mark.parametrize("duty, early, late", [(4 * PS, -UI / 2, UI / 2 - 4 * PS), (-4 * PS, -UI / 2 + 4 * PS, UI / 2)])
def test_pattern_eye_takes_the_odd_slicers_late_or_early(duty, early, late):
    found = agreement.pattern_eye(ideal_edges(), 40 * PS, 11.25 * PS, duty_error=duty)
    assert found.early == pytest.approx(early, abs=0.3 * PS)
    assert found.late == pytest.approx(late, abs=0.3 * PS)
    assert found.margin == pytest.approx(UI / 2 - 4 * PS - lanemodel.TIMING_ALLOWANCE, abs=0.3 * PS)


def test_pattern_eye_moves_with_the_clock_not_the_bits():
    centred = agreement.pattern_eye(ideal_edges(), 40 * PS, 11.25 * PS, duty_error=0.0)
    later = agreement.pattern_eye(ideal_edges(), 46 * PS, 11.25 * PS, duty_error=0.0)
    assert later.early - centred.early == pytest.approx(-6 * PS, abs=0.3 * PS)
    assert later.phase - centred.phase == pytest.approx(6 * PS, abs=0.1 * PS)


def test_lane_clock_reads_crossing_and_duty_error():
    data = lane_record()
    crossing, duty = agreement.lane_clock(data, VDD)
    # CK rises at the even boundaries plus CLOCK_AFTER, CKB exactly one UI later
    assert crossing == pytest.approx((LATENCY + CLOCK_AFTER) % (2 * UI), abs=0.3 * PS)
    assert duty == pytest.approx(0.0, abs=0.3 * PS)
    del data["v(ckb)"]
    with pytest.raises(KeyError):
        agreement.lane_clock(data, VDD)


@pytest.mark.parametrize("duty", [6 * PS, -6 * PS])
def test_model_eye_takes_height_over_both_slicers_and_phase_between_them(duty):
    time = np.arange(-3 * UI, 6 * UI, 0.25 * PS)
    pulse = np.clip(1 - np.abs(time - UI) / UI, 0, None)
    zero = np.zeros_like(time)
    channel = lanemodel.Channel(time, pulse, zero, zero, zero)
    alone = agreement.model_eye(channel, UI, duty_error=0.0)
    both = agreement.model_eye(channel, UI, duty_error=duty)
    # away from the peak the main cursor falls and the neighbouring cursor rises, each by |duty| / UI
    assert both.height == pytest.approx(alone.height - 4 * abs(duty) / UI, abs=1e-3)
    assert both.phase == pytest.approx((UI + duty / 2) % UI, abs=0.1 * PS)
    assert both.margin < alone.margin - 5 * PS


# ---------------------------------------------------------------------------
# Model at the lane's own instants
# ---------------------------------------------------------------------------
BITS = 160
VICTIM = prbs.prbs7(BITS, agreement.SEED_VICTIM)
QUIET = (np.zeros(BITS, dtype=np.uint8), np.zeros(BITS, dtype=np.uint8))
DECIDED = np.arange(20, 140)
CENTRES = DECIDED * UI + 51.25 * PS


def test_eye_at_instants_of_the_bit_centres():
    found = agreement.eye_at_instants(ideal_edges(), CENTRES, DECIDED, VICTIM, QUIET)
    assert found.early == pytest.approx(-UI / 2, abs=0.3 * PS)
    assert found.late == pytest.approx(UI / 2, abs=0.3 * PS)
    assert found.height == pytest.approx(0.2, abs=1e-3)
    assert found.margin == pytest.approx(UI / 2 - lanemodel.TIMING_ALLOWANCE, abs=0.3 * PS)


def test_eye_at_instants_follows_each_instant():
    # the odd decisions 6 ps late take the late edge in by 6 ps, the early edge stays
    late = CENTRES + np.where(DECIDED % 2 == 1, 6 * PS, 0.0)
    found = agreement.eye_at_instants(ideal_edges(), late, DECIDED, VICTIM, QUIET)
    assert found.early == pytest.approx(-UI / 2, abs=0.3 * PS)
    assert found.late == pytest.approx(UI / 2 - 6 * PS, abs=0.3 * PS)


def neighbour_edges():
    """Ideal edges with neighbour a pulling its victim 30 mV down within 10 ps of 51.25 ps after its slot."""
    edges = ideal_edges()
    dip = -0.03 * np.clip(1 - np.abs(edges.time - 51.25 * PS) / (10 * PS), 0, None)
    return lanemodel.EdgeChannel(edges.time, edges.rise, edges.fall, 0.1, -0.1,
                                 {(direction, run): 0.0 for direction in (0, 1) for run in range(1, 6)},
                                 dip, np.zeros_like(dip))


@pytest.mark.parametrize("shift, height", [(0.0, 0.17), (15 * PS, 0.2), (-15 * PS, 0.2), (4 * PS, 0.182)])
def test_neighbour_is_read_at_its_own_shift(shift, height):
    one = int(DECIDED[np.argmax(VICTIM[DECIDED] == 1)])
    neighbour = np.zeros(BITS, dtype=np.uint8)
    neighbour[one] = 1
    found = agreement.eye_at_instants(neighbour_edges(), CENTRES, DECIDED, VICTIM, (neighbour, QUIET[1]),
                                      (shift, 0.0))
    assert found.height == pytest.approx(height, abs=1e-3)


@pytest.mark.parametrize("instants, decided", [
    (CENTRES, DECIDED[:-1]),
    (CENTRES, DECIDED + BITS),
    (CENTRES, DECIDED - 30),
    (CENTRES, DECIDED.astype(float)),
    (CENTRES[::-1], DECIDED[::-1]),
])
def test_garbled_instants_or_bits_fail(instants, decided):
    with pytest.raises((lanemodel.ModelError, eye.EyeError)):
        agreement.eye_at_instants(ideal_edges(), instants, decided, VICTIM, QUIET)


def test_wrong_neighbour_count_fails():
    with pytest.raises(lanemodel.ModelError):
        agreement.eye_at_instants(ideal_edges(), CENTRES, DECIDED, VICTIM, QUIET, (0.0,))


@pytest.mark.parametrize("shift, height", [(-8 * PS, 0.17), (8 * PS, 0.2)])
def test_neighbour_sent_early_moves_its_crosstalk_early(shift, height):
    # the dip peaks 8 ps after the decided bit's instant, so only a neighbour sent 8 ps early lands it there
    edges = neighbour_edges()
    late_dip = np.interp(edges.time - 8 * PS, edges.time, edges.neighbour_a, left=0.0, right=0.0)
    edges = lanemodel.EdgeChannel(edges.time, edges.rise, edges.fall, 0.1, -0.1,
                                  {(direction, run): 0.0 for direction in (0, 1) for run in range(1, 6)},
                                  late_dip, np.zeros_like(late_dip))
    one = int(DECIDED[np.argmax(VICTIM[DECIDED] == 1)])
    neighbour = np.zeros(BITS, dtype=np.uint8)
    neighbour[one] = 1
    found = agreement.eye_at_instants(edges, CENTRES, DECIDED, VICTIM, (neighbour, QUIET[1]), (shift, 0.0))
    assert found.height == pytest.approx(height, abs=1e-3)
