# ---------------------------------------------------------------------------
# test_train.py : interpolator line reader and training starts
# ---------------------------------------------------------------------------
import pathlib

import pytest

from tercel import link, picode, train

ROOT = pathlib.Path(__file__).resolve().parents[1]


def lines(code):
    return picode.state(code)


def test_every_code_reads_back():
    for code in range(64):
        therm, si, sq = picode.code_lines(code)
        assert train.code_of(therm, si, sq) == code


def test_half_written_corner_step_reads_as_a_code():
    # 15 to 16 writes t15 first, which already empties I, so the state reads as 16
    first_write = picode.step_states(15, 1)[0]
    assert train.code_of(list(first_write[:16]), first_write[16], first_write[17]) == 16


def test_lawful_steps_have_no_faults():
    for code in range(64):
        state = lines(code)
        for write in picode.step_states(code, 1):
            assert train.line_faults(state, write) == 0
            state = write


def test_two_lines_in_one_step_is_a_fault():
    before = lines(5)
    after = list(lines(6))
    after[15] = 1
    assert train.line_faults(before, tuple(after)) >= 1


def test_sign_under_current_is_a_fault():
    # at code 20 both phases carry current, so flipping si is refused
    before = lines(20)
    after = list(before)
    after[16] = 1 - after[16]
    assert train.line_faults(before, tuple(after)) == 1


def test_jump_of_many_codes_is_a_fault():
    assert train.line_faults(lines(3), lines(40)) >= 1


def test_starts_cover_the_extremes():
    case = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    starts = train.starts(case)
    assert len(starts) >= 16
    for dac in (0, 31, 63):
        assert sum(1 for start in starts if start["dac"] == [dac] * 8) == 3
    locks = train.lock_instants(case)
    ui = case["ui_s"]
    for name, offset in (("unstable", 0.5), ("early", -0.4), ("late", 0.4)):
        start = next(start for start in starts if start["name"] == f"{name}_dac31")
        for bit in range(8):
            instant = case["phase_s"][start["phase"][bit]]
            # within one code step of the aim, modulo a UI
            error = (instant - locks[bit] - offset * ui + ui / 2) % ui - ui / 2
            assert abs(error) < 3e-12


def test_starts_refuse_a_garbled_case():
    case = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    raw = {name: value for name, value in case.items() if name not in link.DERIVED}
    raw["phase_s"] = list(raw["phase_s"])[:10]
    with pytest.raises(link.CaseError):
        train.starts(raw)


def test_run_refuses_a_missing_case(tmp_path):
    with pytest.raises(OSError):
        train.run(tmp_path / "none.json", [], tmp_path)


def test_lock_start_sits_at_each_bits_lock():
    case = link.load(ROOT / "tests" / "cases" / "model_tt.json")
    start = train.lock_start(case)
    ui = case["ui_s"]
    for bit, lock in enumerate(train.lock_instants(case)):
        error = (case["phase_s"][start["phase"][bit]] - lock + ui / 2) % ui - ui / 2
        assert abs(error) < 3e-12
    assert start["dac"] == [31] * 8


def test_missing_verilator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(train.shutil, "which", lambda name: None)
    with pytest.raises(train.TrainError):
        train.build_folder(tmp_path, "verilator")


def test_verilator_build_follows_the_sources(monkeypatch, tmp_path):
    first = train.build_folder(tmp_path, "verilator")
    assert first == train.build_folder(tmp_path / "other", "verilator")
    assert first.parent == ROOT / "build" / "verilator"
    edited = tmp_path / "edited.sv"
    edited.write_text("module edited; endmodule\n")
    monkeypatch.setattr(train, "sources", lambda rtl=None: [edited])
    assert train.build_folder(tmp_path, "verilator") != first
    monkeypatch.undo()
    # a copy of the RTL with one file changed builds apart from rtl/
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in train.sources():
        (copy / path.name).write_bytes(path.read_bytes())
    assert train.build_folder(tmp_path, "verilator", copy) == first
    (copy / "tercel_scan.sv").write_text((copy / "tercel_scan.sv").read_text() + "\n")
    assert train.build_folder(tmp_path, "verilator", copy) != first
    assert train.build_folder(tmp_path, "icarus") == tmp_path / "sim_build"
