# ---------------------------------------------------------------------------
# test_logic_bench.py : figures of the logic bench from case results
# ---------------------------------------------------------------------------
import copy
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start(trained=True, lock_words=600, fail=False, **extra):
    found = {"name": "s", "lock_words": lock_words, "trained": trained, "train_fail": fail, "dither": [2, 3] + [1] * 6,
             "line_faults": 0, "rtl_errors": [0] * 8, "decision_errors": [0] * 8, "locked": [1] * 8}
    found.update(extra)
    return found


def passing():
    return {
        "extreme_starts": {"passed": True, "starts": [start(), start(lock_words=900)]},
        "closed_eye": {"passed": True, "starts": [start(trained=False, lock_words=2001, fail=True)]},
        "stuck_low": {"passed": True, "starts": [start(trained=False, lock_words=2001, fail=True)]},
        "pinned_level": {"passed": True, "starts": [start(trained=False, lock_words=2001, locked=[0] * 8)] * 2},
        "word_phases": {"passed": True, "starts": [start(edge_faults=0), start(edge_faults=0)]},
        "drift": {"passed": True, "starts": [start()]},
    }


def test_all_passing_gives_no_failures():
    found = bench().figures(passing(), {"tx_data": 0, "trained": 0})
    assert found["failures"] == 0
    assert found["closed_eye_flagged"] == 1
    assert found["reset_unknown_outputs"] == 0
    assert found["extreme_lock_words_max"] == 900
    assert found["dither_codes_pp_max"] == 3


@pytest.mark.parametrize("name", ["extreme_starts", "closed_eye", "drift"])
def test_one_failing_case_counts_once(name):
    results = copy.deepcopy(passing())
    results[name]["passed"] = False
    found = bench().figures(results, {})
    assert found["failures"] == 1
    assert found["closed_eye_flagged"] == (0 if name == "closed_eye" else 1)


def test_unknown_outputs_are_summed():
    assert bench().figures(passing(), {"tx_data": 3, "dac_code": 2})["reset_unknown_outputs"] == 5


def test_missing_case_is_refused():
    results = passing()
    del results["drift"]
    with pytest.raises(KeyError):
        bench().figures(results, {})
