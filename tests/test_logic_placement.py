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


# scanned codes and open runs of the tt case's bits
CENTRED = [25, 28, 30, 32, 33, 2, 3, 4]
RUNS    = [27, 27, 27, 29, 29, 29, 29, 30]


def scanned(phase=CENTRED, **extra):
    return {"case_path": str(CASE), "phase": list(phase), "open_codes": list(RUNS), "scan_passed": [1] * 8,
            **extra}


def test_centred_start_passes_and_a_shifted_one_fails():
    # the same check on codes moved by hand: the scanned codes of the tt case, then six codes later
    centred = scanned()
    assert bench().check_start(centred, {})
    assert centred["scan_run_codes"] == [27, 29, 30]
    late = scanned([(code + 6) % 64 for code in CENTRED])
    assert not bench().check_start(late, {})


def test_limit_is_taken_at_the_run_lengths_found():
    from tercel import placement
    start = scanned()
    bench().check_start(start, {})
    phases = link.load(CASE)["phase_s"]
    expected = placement.midpoint_error(phases, 62.5e-12, [27, 29, 30])
    assert start["midpoint_error_ps"] == pytest.approx(expected * 1e12, abs=1e-9)
    assert start["placement_limit_ps"] == pytest.approx(3.0 + abs(expected) * 1e12, abs=1e-9)


def test_start_with_no_open_run_has_no_limit_and_fails():
    start = scanned(scan_passed=[0] * 8)
    assert not bench().check_start(start, {})
    assert start["scan_run_codes"] == [] and "placement_limit_ps" not in start


def test_dead_bits_are_left_out_and_a_missing_case_fails(tmp_path):
    start = scanned(dead=[0, 0, 1, 0, 0, 1, 0, 0])
    assert bench().check_start(start, {})
    assert start["from_centre_ps"][2] is None and start["from_centre_ps"][5] is None
    with pytest.raises(OSError):
        bench().check_start({"case_path": str(tmp_path / "none.json"), "phase": [0] * 8}, {})
