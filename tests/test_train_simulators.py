# ---------------------------------------------------------------------------
# test_train_simulators.py : Icarus and Verilator train alike
# ---------------------------------------------------------------------------
import pathlib

import pytest

from tercel import link, train

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_tt.json"

# The codes are read after a short hold, and the three mixed starts of one turn put every bit's offset and DAC
# extreme together on some bit, which keeps the Icarus run to about a minute.
HOLD_WORDS = 16
MIXED      = ("mixed_00", "mixed_01", "mixed_02")
COMPARED   = ("lock_words", "trained", "phase", "dac", "locked", "capture_edge", "rtl_lock_words", "rtl_errors",
              "line_faults")


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    starts = [start for start in train.starts(link.load(CASE)) if start["name"] in MIXED]
    assert len(starts) == len(MIXED)
    found = {}
    for name in ("icarus", "verilator"):
        folder = tmp_path_factory.mktemp(name)
        found[name] = train.run(CASE, starts, folder, hold=HOLD_WORDS, simulator_name=name)
    return starts, found


def test_every_start_trains_alike(both):
    starts, found = both
    assert len(found["icarus"]) == len(found["verilator"]) == len(starts)
    for icarus, verilator in zip(found["icarus"], found["verilator"]):
        for name in COMPARED:
            assert icarus[name] == verilator[name], f"{icarus['name']}: {name} differs"


def test_comparison_is_not_empty(both):
    _, found = both
    assert any(result["trained"] for result in found["verilator"])
    assert len({tuple(result["phase"]) for result in found["verilator"]}) > 1


def test_unknown_simulator_is_refused(tmp_path):
    with pytest.raises(train.TrainError):
        train.simulator(tmp_path, "nosim")
