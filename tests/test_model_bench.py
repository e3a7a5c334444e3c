# ---------------------------------------------------------------------------
# test_model_bench.py : model bench figures and refusals
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tercel import blocks, lanemodel

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = blocks.UI
PS = 1e-12


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(tmp_path, *options, **environment):
    env = {**os.environ, "PYTHONPATH": str(ROOT / "model"), **environment}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--corner", "tt", "--dir",
                           str(tmp_path), *options], capture_output=True, text=True, env=env, timeout=60)


def responses(offset=0.0):
    time = np.arange(-UI, 11 * UI, 0.5 * PS)
    plus = 2 * np.clip(1 - np.abs(time - UI) / UI, 0, None) * 0.1
    zero = np.zeros_like(time)
    step = np.clip(time / UI, 0, 1)
    return blocks.Responses(time, plus, plus, zero, zero, step, step, 0.1 + offset, -0.1 + offset)


def figures_of(found, offset=0.0, random_offset=None):
    clock = blocks.Clock(0.5, 0.5, 0.0, 7 * PS, 0.0)
    phases = np.arange(64) * 2 * UI / 64
    channel = found.channel_of(responses(offset))
    results = lanemodel.analyse(channel, phases, np.arange(64) * 5e-3, clock.duty_error, random_offset=random_offset)
    return found.model_figures(results, responses(offset), clock)


def test_open_eyes_print_every_margin():
    figures = figures_of(bench())
    crosstalk = lanemodel.CLOCK_CROSSTALK / PS
    assert figures["timing_margin_ps"] == pytest.approx(UI / 2 / PS - 13.1 - crosstalk, abs=0.1)
    assert figures["timing_allowance_ps"] == pytest.approx(13.1 + crosstalk)
    assert figures["clock_crosstalk_ps"] == pytest.approx(crosstalk)
    assert figures["voltage_margin_mv"] == pytest.approx(100 - 42.03, abs=0.1)
    assert figures["lock_from_centre_ps"] == pytest.approx(0.0, abs=0.1)
    assert all(f"bit{bit}_timing_margin_ps" in figures for bit in range(8))


def test_measured_random_offset_sets_the_voltage_margin():
    # 100 mV less the 24 mV of linear items and the 10 mV measured
    assert figures_of(bench(), random_offset=10e-3)["voltage_margin_mv"] == pytest.approx(66.0, abs=0.1)
    assert figures_of(bench(), random_offset=20e-3)["voltage_margin_mv"] == pytest.approx(56.0, abs=0.1)


def test_closed_eye_prints_no_margin():
    figures = figures_of(bench(), offset=0.15)
    for name in ("timing_margin_ps", "voltage_margin_mv", "lock_from_centre_ps"):
        assert name not in figures
    assert not any(name.endswith("_margin_ps") or name.endswith("_margin_mv") for name in figures)
    assert figures["eye_width_ui"] == 0.0


def test_missing_netlist_fails_clearly(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr and "does not exist" in result.stderr


def test_missing_header_fails_clearly(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# ---------------------------------------------------------------------------
# Static offsets
# ---------------------------------------------------------------------------
TABLE_ROWS = {"tt": ((2.0, -1.0), (-3.0, 0.5)), "ss": ((6.0, 1.0), (-4.0, -2.0)), "ff": ((1.0, 1.0), (-1.0, -1.0))}


def write_table(path):
    lines = ["corner  seed  slicer_mv  amp_mv"]
    for corner, pairs in TABLE_ROWS.items():
        for seed in range(1, 9):
            slicer, amp = pairs[seed % 2]
            lines.append(f"{corner}  {seed}  {slicer}  {amp}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_static_offsets_of_a_known_table(tmp_path):
    found = bench()
    path = write_table(tmp_path / "mismatch.txt")
    statics, extent = found.static_offsets(path, "tt")
    # bit 0 takes seed 1 (odd row), bit 1 seed 2 (even row)
    assert statics == pytest.approx([-2.5e-3, 1.0e-3] * 4, abs=1e-9)
    # slicer -3 and +2 mV: mean 0.5, sigma 2.673; rx_amp 0.5 and -1 mV: mean 0.25, sigma 0.8018
    assert extent == pytest.approx(math.hypot(0.5 + 3 * 2.6726, 0.25 + 3 * 0.80178) * 1e-3, rel=1e-4)
    # ss_lr reads the rows of ss
    assert found.static_offsets(path, "ss_lr")[0] == pytest.approx([-6.0e-3, 7.0e-3] * 4, abs=1e-9)


def test_missing_or_garbled_table_stops_the_bench(tmp_path):
    result = run_bench(tmp_path, "--mismatch-table", str(tmp_path / "absent.txt"))
    assert result.returncode != 0 and "make mismatch" in result.stderr
    garbled = write_table(tmp_path / "mismatch.txt")
    garbled.write_text(garbled.read_text().replace("ff  8  1.0  1.0", "ff  8  1.0"))
    result = run_bench(tmp_path, "--mismatch-table", str(garbled))
    assert result.returncode != 0 and "MismatchError" in result.stderr
    assert not (tmp_path / "pulse").exists()


def outcome(lock_words, trained, phase, dither, runs=26):
    return {"lock_words": lock_words, "trained": trained, "phase": [phase] * 8, "dac": [20] * 8,
            "dither": [dither] * 8, "mean_code": [phase + 0.5] * 8, "tracking": [0] * 8, "vote_slope": [-40] * 8,
            "open_codes": [runs] * 8, "scan_passed": [1 if trained else 0] * 8}


@pytest.mark.parametrize("order", [1, -1])
def test_training_prints_the_worst_start_in_either_order(monkeypatch, tmp_path, order):
    from tercel import link, placement, train as trainer
    found = bench()
    outcomes = [outcome(300, True, 10, 1, 25), outcome(2001, False, 40, 0, 5), outcome(900, True, 12, 3, 33)][::order]
    monkeypatch.setattr(link, "load", lambda path: {})
    curve = np.tile(np.arange(-4.0, 5.0), (8, 1))
    monkeypatch.setattr(placement, "vote_curve", lambda case, codes, dacs, seeds: curve)
    monkeypatch.setattr(trainer, "starts", lambda case: [{}] * 3)
    monkeypatch.setattr(trainer, "run", lambda path, starts, folder, **options: outcomes)
    phases = np.arange(64) * 2 * UI / 64
    result = lanemodel.BitResult(0, 0.0, 0.0, lanemodel.Eye(phases[10] - 20 * PS, phases[10] + 20 * PS), 0.1,
                                 1e-12, 1e-3, 10, 20)
    figures = found.train(tmp_path / "case.json", tmp_path, phases, [result])
    assert figures["lock_words"] == 2001
    assert figures["training_starts"] == 3
    assert figures["trained_bit0_dither_codes"] == 3
    # code 12 sits two steps of 125/64 ps from the centre at code 10
    assert figures["trained_bit0_from_centre_ps"] == pytest.approx(2 * 125 / 64, abs=1e-6)
    assert figures["trained_bit0_mean_from_centre_ps"] == pytest.approx(2.5 * 125 / 64, abs=1e-6)
    assert figures["placement_worst_ps"] == pytest.approx(2 * 125 / 64, abs=1e-6)
    # a linear table has no midpoint error, so the limit is the bare 3 ps
    assert figures["phase_midpoint_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["placement_limit_ps"] == pytest.approx(3.0, abs=1e-6)
    # the start that failed its scans gives no run length
    assert (figures["scan_run_codes_min"], figures["scan_run_codes_max"]) == (25, 33)
    assert figures["bit0_mm_votes_-4"] == -4 and figures["bit0_mm_votes_+4"] == 4
    assert figures["bit0_mm_vote_slope"] == pytest.approx(60.0)
    assert figures["trained_bit0_rtl_vote_slope"] == -40


def test_stored_case_gives_open_eyes_around_the_lock():
    from tercel import link
    case = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    results = bench().case_results(case)
    assert len(results) == 8
    for result in results:
        assert result.eye.is_open
        assert result.eye.early < result.lock < result.eye.late
        assert 0.3 * UI < result.eye.width < UI


def test_bench_case_with_its_own_offsets_is_measured():
    # the model bench's cases give each bit its own static offset, and a bit's offset moves its zero level
    from tercel import link
    case = link.load(ROOT / "tests" / "cases" / "model_bench_tt.json")
    offsets = [bit["offset_v"] for bit in case["bits"]]
    assert len(set(offsets)) > 1
    results = bench().case_results(case)
    assert all(result.eye.is_open for result in results)
    stored = {name: value for name, value in case.items() if name not in link.DERIVED}
    same = bench().case_results(link.validate({**stored, "bits": [dict(bit, offset_v=offsets[0])
                                                                  for bit in case["bits"]]}))
    margins = [result.voltage_margin for result in results]
    assert margins != [result.voltage_margin for result in same]
    assert margins[0] == pytest.approx(same[0].voltage_margin, abs=1e-12)


def test_case_whose_bits_differ_in_response_is_refused():
    from tercel import link
    case = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    bits = [dict(bit) for bit in case["bits"]]
    bits[3]["pulse_v"] = bits[3]["pulse_v"] * 0.9
    changed = {name: value for name, value in case.items() if name not in link.DERIVED}
    found = bench()
    with pytest.raises(found.BenchError):
        found.case_results(link.validate({**changed, "bits": bits}))


def test_missing_case_file_fails(tmp_path):
    env = {**os.environ, "PYTHONPATH": str(ROOT / "model")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--case", str(tmp_path / "none.json"),
                             "--dir", str(tmp_path)], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "none.json" in result.stderr


def test_fractional_code_counts_across_the_wrap():
    found = bench()
    phases = 100 * PS + np.arange(64) * 2 * UI / 64
    assert found.phase_of_code(phases, 10.0) == pytest.approx(phases[10])
    assert found.phase_of_code(phases, 10.25) == pytest.approx(phases[10] + 0.25 * 2 * UI / 64)
    assert found.phase_of_code(phases, 63.5) == pytest.approx(phases[63] + 0.5 * 2 * UI / 64)
    assert found.phase_of_code(phases, -0.5) == pytest.approx(phases[0] - 0.5 * 2 * UI / 64)


class Calls:
    def __init__(self):
        self.names = []

    def __call__(self, name, value):
        def run(*arguments):
            self.names.append(name)
            return value
        return run


@pytest.mark.parametrize("edges", [False, True])
def test_crossing_run_only_for_the_edge_model(monkeypatch, edges):
    found = bench()
    calls = Calls()
    monkeypatch.setattr(found.blocks, "pulses", calls("pulse", "responses"))
    monkeypatch.setattr(found.blocks, "crossings_and_edges", calls("crossings", ("delays", "crossings")))
    monkeypatch.setattr(found.blocks, "clock_and_aperture", calls("clock", ("clock", "aperture")))
    monkeypatch.setattr(found.blocks, "interp_run", calls("interp", "table"))
    monkeypatch.setattr(found.blocks, "dac_transfer", calls("dac", "transfer"))
    runs = found.block_runs(None, 0.7, edges=edges)
    delays = ("delays", "crossings") if edges else None
    assert runs == ("responses", delays, "clock", "table", "transfer")
    assert sorted(calls.names) == sorted(["pulse", "clock", "interp", "dac"] + (["crossings"] if edges else []))
