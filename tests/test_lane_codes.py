# ---------------------------------------------------------------------------
# test_lane_codes.py : lane codes from training
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

from tercel import picode

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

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
