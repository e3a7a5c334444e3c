# ---------------------------------------------------------------------------
# test_lane_codes.py : lane codes from training
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np
import pytest

from tercel import picode

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from tercel import lanemodel  # noqa: E402

VDD = 0.7
BIT = 3
UI = lane.UI
PS = 1e-12
LINE_CODE = {picode.weights(*picode.code_lines(code)): code for code in range(picode.CODES)}


# ---------------------------------------------------------------------------
# Stub trainer
# ---------------------------------------------------------------------------
def stub_trainer(phase, dac, trained=True, seen=None):
    """Training stand-in: the lane's bit ends at phase and dac, every other bit elsewhere."""
    phases = [(11 * bit + 3) % 64 for bit in range(8)]
    dacs = [(5 * bit + 1) % 64 for bit in range(8)]
    phases[BIT], dacs[BIT] = phase, dac

    def run(case_path, starts, folder):
        if seen is not None:
            seen.extend(starts)
        return [{"name": starts[0]["name"], "trained": trained, "train_fail": not trained,
                 "lock_words": 812 if trained else 2001, "phase": phases, "dac": dacs, "dither": [2] * 8}]
    return run


def register_values(sources, settled=True):
    """Phase and DAC codes held by the register lines of a generated source file, at the end or at the start."""
    levels = {}
    for line in sources.split("\n"):
        fields = line.split(maxsplit=3)
        if fields and fields[0].endswith("_b") and fields[0][1] in "tsd":
            values = fields[3].removeprefix("pwl(").removesuffix(")").split()
            levels[fields[0][1:-2]] = float(values[-1] if settled else values[min(1, len(values) - 1)]) == 0.0
    therm = [int(levels[f"t{unit}"]) for unit in range(picode.UNITS)]
    code = LINE_CODE[picode.weights(therm, int(levels["si"]), int(levels["sq"]))]
    dac = sum(int(levels[f"dac{bit}"]) << bit for bit in range(6))
    return code, dac


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("phase, dac", [(17, 40), (40, 17)])
def test_trained_codes_reach_the_register_lines(tmp_path, phase, dac):
    seen = []
    outcome = lane.train_from_reset(tmp_path / "case.json", tmp_path, stub_trainer(phase, dac, seen=seen))
    assert lane.lane_codes(outcome, BIT) == (phase, dac)
    sources, _ = lane.lane_sources(VDD, *lane.lane_codes(outcome, BIT), 1e-9)
    assert register_values(sources) == (phase, dac)
    assert register_values(sources, settled=False) == lane.RESET_CODES


def test_training_starts_from_the_reset_values(tmp_path):
    seen = []
    lane.train_from_reset(tmp_path / "case.json", tmp_path, stub_trainer(17, 40, seen=seen))
    assert len(seen) == 1
    assert seen[0]["phase"] == [0] * 8 and seen[0]["dac"] == [31] * 8


def test_untrained_result_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="did not reach trained"):
        lane.train_from_reset(tmp_path / "case.json", tmp_path, stub_trainer(17, 40, trained=False))


def test_missing_outcome_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.train_from_reset(tmp_path / "case.json", tmp_path, lambda path, starts, folder: [])


# ---------------------------------------------------------------------------
# Worst-placed bit
# ---------------------------------------------------------------------------
def bit_results(centres):
    """Model results whose eyes are centred at centres (None for a closed eye)."""
    return [lanemodel.BitResult(bit, 0.0, 0.0, lanemodel.Eye(None, None) if centre is None
                                else lanemodel.Eye(centre - 20 * PS, centre + 20 * PS),
                                0.1, None, None, 0, 0) for bit, centre in enumerate(centres)]


PHASES = UI + 1 * PS * np.arange(64)


def test_worst_bit_is_the_one_farthest_from_its_centre():
    # codes 10 and 40 sit 10 ps early and 9 ps late of centres at UI + 20 ps and UI + 31 ps
    outcome = {"phase": [20, 10, 20, 40]}
    centres = [UI + 20 * PS, UI + 20 * PS, UI + 20 * PS, UI + 31 * PS]
    bit, distances = lane.worst_bit(outcome, PHASES, bit_results(centres))
    assert bit == 1
    assert distances[1] == pytest.approx(-10 * PS) and distances[3] == pytest.approx(9 * PS)
    bit, _ = lane.worst_bit({"phase": [20, 12, 20, 42]}, PHASES, bit_results(centres))
    assert bit == 3


def test_worst_bit_distance_wraps_by_one_ui():
    # 40 ps late of bit 0's centre is 22.5 ps early of the next one, less than bit 1's 25 ps
    bit, distances = lane.worst_bit({"phase": [0, 0]}, PHASES, bit_results([UI - 40 * PS, UI + 25 * PS]))
    assert distances[0] == pytest.approx(40 * PS - UI)
    assert bit == 1


def test_closed_eye_is_the_worst_bit():
    bit, distances = lane.worst_bit({"phase": [30, 20, 20]}, PHASES, bit_results([UI + 20 * PS, None, UI]))
    assert bit == 1 and distances[1] is None


@pytest.mark.parametrize("outcome", [{"phase": [20, 20]}, {"phase": [20, 20, 64]}, {"phase": [20, -1, 3]}])
def test_garbled_codes_fail(outcome):
    with pytest.raises(lane.LaneError):
        lane.worst_bit(outcome, PHASES, bit_results([UI, UI, UI]))


# ---------------------------------------------------------------------------
# Skew of the lane's bit
# ---------------------------------------------------------------------------
def test_skews_of_an_inner_bit_and_the_outer_ones():
    assert lane.lane_skews(3) == pytest.approx((-1 * PS, -5 * PS, 2 * PS))
    assert lane.lane_skews(0) == pytest.approx((-12 * PS, -12 * PS, -8 * PS))
    assert lane.lane_skews(7) == pytest.approx((12 * PS, 9 * PS, 12 * PS))
    with pytest.raises(lane.LaneError):
        lane.lane_skews(8)


def source_line(sources, name):
    return next(line for line in sources.split("\n") if line.startswith((f"V{name} ", f"B{name} ")))


def first_change(line):
    """First ramp's start of a pwl source, the delay of a pulse source, or a smooth source's first edge, in ps."""
    if line.startswith("B"):
        return float(re.search(r"time-([-+0-9.eE]+)\)", line).group(1)) * 1e12 - 10
    body = line.split("(", 1)[1].rstrip(")").split()
    return float(body[2].rstrip("p"))


def test_skew_moves_the_clock_early_and_the_neighbours_by_their_own():
    still, _ = lane.lane_sources(VDD, 17, 18, 1e-9)
    skewed, _ = lane.lane_sources(VDD, 17, 18, 1e-9, (5 * PS, 2 * PS, 9 * PS))
    # data 5 ps after the clock: the clock and its line's neighbours go 5 ps early
    for name in ("fc", "ca", "cb"):
        assert first_change(source_line(still, name)) - first_change(source_line(skewed, name)) == pytest.approx(5)
    # neighbours at 2 and 9 ps against the clock: 3 ps before and 4 ps after the victim
    assert first_change(source_line(skewed, "na")) - first_change(source_line(still, "na")) == pytest.approx(-3)
    assert first_change(source_line(skewed, "nb")) - first_change(source_line(still, "nb")) == pytest.approx(4)
    # the victim's own sources are not moved
    victim_lines = [line for line in still.split("\n") if line.startswith(("Vp", "Vck", "Vd"))]
    assert victim_lines and all(line in skewed.split("\n") for line in victim_lines)
