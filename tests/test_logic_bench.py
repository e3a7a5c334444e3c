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
             "line_faults": 0, "rtl_errors": [0] * 8, "rtl_errors_after_trained": [0] * 8, "decision_errors": [0] * 8, "locked": [1] * 8}
    found.update(extra)
    return found


def passing():
    return {
        "extreme_starts": {"passed": True, "starts": [start(), start(lock_words=900)]},
        "corners": {"passed": True, "starts": [start(name="corner_ss"), start(name="corner_ff_hr")]},
        "asymmetry": {"passed": True, "starts": [start(), start()]},
        "marginal_eye": {"passed": True, "starts": [start()]},
        "closed_eye": {"passed": True, "starts": [start(trained=False, lock_words=2001, fail=True)]},
        "stuck_low": {"passed": True, "starts": [start(trained=False, lock_words=2001, fail=True)]},
        "dead_bits": {"passed": True, "starts": [start(trained=False, lock_words=2001, fail=True)] * 2},
        "pinned_level": {"passed": True, "starts": [start(trained=False, lock_words=2001, locked=[0] * 8)] * 2},
        "word_phases": {"passed": True, "starts": [start(edge_faults=0), start(edge_faults=0)]},
        "drift": {"passed": True, "starts": [start(name="drift_late"), start(name="drift_early", lock_words=1700)]},
    }


def test_all_passing_gives_no_failures():
    found = bench().figures(passing(), {"tx_data": 0, "trained": 0})
    assert found["failures"] == 0
    assert found["closed_eye_flagged"] == 1
    assert found["reset_unknown_outputs"] == 0
    assert found["extreme_lock_words_max"] == 900
    assert found["lock_words_max"] == 1700
    assert found["dither_codes_pp_max"] == 3


@pytest.mark.parametrize("name", ["extreme_starts", "closed_eye", "drift", "dead_bits"])
def test_one_failing_case_counts_once(name):
    results = copy.deepcopy(passing())
    results[name]["passed"] = False
    found = bench().figures(results, {})
    assert found["failures"] == 1
    assert found["listed_misses"] == 0
    assert found["closed_eye_flagged"] == (0 if name == "closed_eye" else 1)


def test_listed_miss_is_counted_apart():
    results = copy.deepcopy(passing())
    results["marginal_eye"]["passed"] = False
    results["drift"]["passed"] = False
    found = bench().figures(results, {}, {"marginal_eye": "eye too small"})
    assert found["failures"] == 1
    assert found["listed_misses"] == 1


def test_placement_worst_keeps_its_sign_in_either_order():
    for first, second in ((-7.5, 4.0), (4.0, -7.5)):
        results = copy.deepcopy(passing())
        results["corners"]["starts"][0]["from_centre_ps"] = [first, None] + [1.0] * 6
        results["asymmetry"]["starts"][1]["from_centre_ps"] = [second] + [0.5] * 7
        results["drift"]["starts"][0]["from_centre_ps"] = [15.0] * 8
        found = bench().figures(results, {})
        assert found["placement_worst_ps"] == 15.0
        assert found["placement_worst_without_drift_ps"] == -7.5


def test_misses_file_is_read_and_garbled_lines_refused(tmp_path):
    module = bench()
    path = tmp_path / "misses.txt"
    path.write_text("# comment\nmarginal_eye: the scan finds broken runs\n")
    assert module.read_misses(path) == {"marginal_eye": "the scan finds broken runs"}
    for text in ("no_such_case: reason\n", "marginal_eye\n", "marginal_eye:\n"):
        path.write_text(text)
        with pytest.raises(module.BenchError):
            module.read_misses(path)
    with pytest.raises(module.BenchError):
        module.read_misses(tmp_path / "absent.txt")


def test_unknown_outputs_are_summed():
    assert bench().figures(passing(), {"tx_data": 3, "dac_code": 2})["reset_unknown_outputs"] == 5


def test_missing_case_is_refused():
    results = passing()
    del results["drift"]
    with pytest.raises(KeyError):
        bench().figures(results, {})
