# ---------------------------------------------------------------------------
# test_case.py : model case generator
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tercel import case, link

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = 62.5e-12
PS = 1e-12


def triangle(peak_s=100 * PS, height=0.1):
    time = np.arange(-200, 1000) * PS
    return time, np.clip(height * (1 - np.abs(time - peak_s) / UI), 0, None)


def built(**options):
    zero = (np.array([-1e-9, 2e-9]), np.zeros(2))
    return case.build(triangle(), zero, zero, zero, [100 * PS + code * 2 * UI / 64 for code in range(64)],
                      [0.002 * code for code in range(64)], corner="tt", generator="tests/test_case.py", **options)


def test_build_resamples_onto_grid():
    made = built()
    checked = link.validate(made)
    entry = checked["bits"][0]
    time = entry["t0_s"] + np.arange(entry["pulse_v"].size) * made["dt_s"]
    assert made["dt_s"] == 0.5 * PS
    assert time[0] == pytest.approx(-3 * UI)
    assert entry["pulse_v"][np.argmin(np.abs(time - 100 * PS))] == pytest.approx(0.1, abs=1e-6)
    assert [bit["skew_s"] for bit in made["bits"]] == pytest.approx([value * PS for value in (-12, -8, -5, -1, 2, 5, 9, 12)])


def test_low_pass_step_reaches_one_minus_one_over_e_at_tau():
    dt, pole = 0.5 * PS, 1e9
    step = np.ones(8000)
    out = case.low_pass(step, dt, pole)
    tau = 1 / (2 * math.pi * pole)
    assert out[int(round(tau / dt)) - 1] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert out[-1] == pytest.approx(1.0, abs=1e-6)


def test_pole_lowers_h0():
    plain, closed = built(), built(pole_hz=0.8e9)
    assert max(closed["bits"][0]["pulse_v"]) < 0.5 * max(plain["bits"][0]["pulse_v"])


def test_wrong_offset_count_is_refused():
    with pytest.raises(link.CaseError):
        built(offsets_v=[0.0] * 7)


def test_generated_case_holds_half_the_lane_pulse():
    # the lane bench's h0 at tt was 191 mV for a 1 among 0s, so one symbol against -1 gives about 96 mV
    made = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    assert made["generator"].startswith("python3 -m tercel.case")
    assert 0.085 < made["bits"][0]["pulse_v"].max() < 0.105
    assert abs(made["bits"][0]["offset_v"]) < 0.01


def test_closed_case_has_a_smaller_h0():
    made = link.load(ROOT / "tests" / "cases" / "model_tt_closed.json")
    assert made["bits"][0]["pulse_v"].max() < 0.03


def test_command_fails_on_folder_without_runs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tercel.case", str(tmp_path), "--corner", "tt",
                             "--aperture-ps", "6", "--out", str(tmp_path / "case.json")],
                            capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "model"), "PATH": ""})
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "case.json").exists()
