# ---------------------------------------------------------------------------
# test_lane_codes.py : lane codes from training, model at the code
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

from tercel import blocks, picode

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

UI = lane.UI
PS = 1e-12
VDD = 0.7
LINE_CODE = {picode.weights(*picode.code_lines(code)): code for code in range(picode.CODES)}


# ---------------------------------------------------------------------------
# Stub trainer
# ---------------------------------------------------------------------------
def stub_trainer(phase, dac, trained=True, seen=None):
    """Training stand-in: the lane's bit ends at phase and dac, every other bit elsewhere."""
    phases = [(11 * bit + 3) % 64 for bit in range(8)]
    dacs = [(5 * bit + 1) % 64 for bit in range(8)]
    phases[lane.LANE_BIT], dacs[lane.LANE_BIT] = phase, dac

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
    assert lane.lane_codes(outcome) == (phase, dac)
    sources, _ = lane.lane_sources(VDD, *lane.lane_codes(outcome), 1e-9)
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
# Edge model at the code
# ---------------------------------------------------------------------------
def ramp_channel():
    """Edges that ramp linearly over one UI from their slot, so the eye spans UI/2 to 3 UI/2 at 0.2 V."""
    time = np.arange(-UI, 11 * UI, 0.5 * PS)
    step = np.clip(time / UI, 0, 1)
    zero = np.zeros_like(time)
    delays = {(direction, run): 0.0 for direction in (0, 1) for run in range(1, blocks.LONG_RUN + 1)}
    return lane.lanemodel.EdgeChannel(time, step, step, 0.1, -0.1, delays, zero, zero)


@pytest.mark.parametrize("duty, height_mv, margin_ps", [(5 * PS, 104.0, 3.15), (-5 * PS, 136.0, 8.15)])
@pytest.mark.parametrize("turns", [0, 1, -2])
def test_model_at_code_takes_the_worse_slicer(duty, height_mv, margin_ps, turns):
    edges = ramp_channel()
    phases = np.arange(64) * 2 * UI / 64
    phases[21] = (1 + turns) * UI + 10 * PS
    height, margin, found = lane.model_at_code(edges, phases, 21, duty, UI)
    assert height * 1e3 == pytest.approx(height_mv, abs=0.5)
    assert margin / PS == pytest.approx(margin_ps, abs=0.2)
    assert found.width / PS == pytest.approx(UI / PS - 5, abs=0.2)


def test_model_at_code_closed_eye_has_no_margin():
    edges = ramp_channel()
    phases = np.arange(64) * 2 * UI / 64
    phases[5] = UI + 10 * PS
    edges.high, edges.low = 0.35, 0.15
    _, margin, found = lane.model_at_code(edges, phases, 5, 0.0, UI)
    assert margin is None and not found.is_open
