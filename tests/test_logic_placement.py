# ---------------------------------------------------------------------------
# test_logic_placement.py : placement check against a planted slip
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil
import subprocess

import pytest

from tercel import link, train

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_tt.json"
SLIP = ROOT / "tests" / "cases" / "placement_slip.patch"


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def slipped(tmp_path_factory):
    """One start trained on the tt case by a copy of the RTL with the slip patched in."""
    if shutil.which("iverilog") is None or shutil.which("patch") is None:
        pytest.fail("iverilog and patch are needed for the planted slip")
    copy = tmp_path_factory.mktemp("slip")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(SLIP)], cwd=copy, check=True, capture_output=True)
    start = train.lock_start(link.load(CASE))
    result = train.run(CASE, [start], copy / "run", rtl=copy / "rtl")[0]
    result["case_path"] = str(CASE)
    return result


def test_slip_patch_is_marked_as_a_test_bug():
    assert SLIP.read_text().startswith("Deliberate test bug")


def test_slip_trains_clean_but_fails_placement(slipped):
    # the slip keeps the eye open, so errors and lock alone would pass it
    assert slipped["trained"]
    assert not any(slipped["rtl_errors_after_trained"])
    assert not bench().check_start(slipped, {})
    assert max(abs(value) for value in slipped["from_centre_ps"]) > slipped["placement_limit_ps"]


def test_centred_start_passes_and_a_shifted_one_fails():
    # the same check on codes moved by hand: the scanned codes of the tt case, then four codes later
    centred = {"case_path": str(CASE), "phase": [25, 28, 30, 32, 33, 2, 3, 4]}
    assert bench().check_start(centred, {})
    late = dict(centred, phase=[(code + 6) % 64 for code in centred["phase"]])
    assert not bench().check_start(late, {})


def test_dead_bits_are_left_out_and_a_missing_case_fails(tmp_path):
    start = {"case_path": str(CASE), "phase": [25, 28, 30, 32, 33, 2, 3, 4], "dead": [0, 0, 1, 0, 0, 1, 0, 0]}
    assert bench().check_start(start, {})
    assert start["from_centre_ps"][2] is None and start["from_centre_ps"][5] is None
    with pytest.raises(OSError):
        bench().check_start({"case_path": str(tmp_path / "none.json"), "phase": [0] * 8}, {})
