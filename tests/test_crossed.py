# ---------------------------------------------------------------------------
# test_crossed.py : crossed-corner judging, runs and table
# ---------------------------------------------------------------------------
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def crossed():
    spec = importlib.util.spec_from_file_location("crossed_bench", ROOT / "benches" / "crossed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_of(crossed, bench, label_start):
    return next(check for check in crossed.CHECKS if check.bench == bench and check.label.startswith(label_start))


def result(bench, crossing, figures, error=None):
    return {"bench": bench, "crossing": crossing, "figures": figures, "error": error, "cpu_s": 1.0,
            "folder": "build/crossed"}


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
def test_resolve_within_limit_passes_and_double_fails(crossed):
    check = check_of(crossed, "slicer", "resolve")
    assert crossed.judge(check, {"resolve_ps": 34.0}) == (34.0, "resolve_ps", True)
    assert crossed.judge(check, {"resolve_ps": 68.0})[2] is False


def test_worst_leg_is_found_in_either_order(crossed):
    check = check_of(crossed, "tx_mux4", "setup")
    values = [41.0, 39.0, 60.0, 80.0]
    for ordered in (values, values[::-1]):
        figures = dict(zip(crossed.legs("setup{}_ps", 4), ordered))
        value, name, passed = crossed.judge(check, figures)
        assert value == 39.0 and not passed
        assert figures[name] == 39.0


def test_two_sided_limit_picks_the_side_that_misses(crossed):
    check = check_of(crossed, "tx_drv", "pull-up and")
    assert crossed.judge(check, {"r_up_ohm": 45.0, "r_dn_ohm": 62.0}) == (62.0, "r_dn_ohm", False)
    assert crossed.judge(check, {"r_up_ohm": 62.0, "r_dn_ohm": 45.0}) == (62.0, "r_up_ohm", False)
    assert crossed.judge(check, {"r_up_ohm": 38.0, "r_dn_ohm": 59.0}) == (38.0, "r_up_ohm", False)
    assert crossed.judge(check, {"r_up_ohm": 49.5, "r_dn_ohm": 50.1})[2]


def test_sign_of_a_mismatch_counts_both_ways(crossed):
    check = check_of(crossed, "tx_drv", "pull-up against")
    assert crossed.judge(check, {"mismatch_pct": 3.6})[2]
    assert not crossed.judge(check, {"mismatch_pct": -4.5})[2]
    assert not crossed.judge(check, {"mismatch_pct": 4.5})[2]


def test_missing_or_garbled_figure_fails(crossed):
    check = check_of(crossed, "clk_c2c", "CK and CKB")
    value, reason, passed = crossed.judge(check, {"duty_pct": 50.1})
    assert value is None and "ckb_duty_pct" in reason and not passed
    assert not crossed.judge(check, {"duty_pct": 50.1, "ckb_duty_pct": math.nan})[2]


def test_dac_range_uses_the_same_crossing(crossed):
    results = {("rx_amp", "ss_cold"): result("rx_amp", "ss_cold", {"h0_mv": 100.0}),
               ("rx_dac", "ss_cold"): result("rx_dac", "ss_cold", {"dac_full_scale_mv": 162.0}),
               ("rx_amp", "ff_hrc"): result("rx_amp", "ff_hrc", {"h0_mv": 200.0}),
               ("rx_dac", "ff_hrc"): result("rx_dac", "ff_hrc", {"dac_full_scale_mv": 162.0}),
               ("rx_dac", "ss_lrc"): result("rx_dac", "ss_lrc", {"dac_full_scale_mv": 162.0})}
    label = check_of(crossed, "rx_dac", "full scale").label
    rows = {(check.label, crossing): (value, passed) for check, crossing, value, _, passed in crossed.verdicts(results)
            if check.bench == "rx_dac"}
    assert rows[(label, "ss_cold")] == (pytest.approx(1.2), True)
    assert rows[(label, "ff_hrc")] == (pytest.approx(162.0 / 255.0), False)
    assert rows[(label, "ss_lrc")] == (None, False)


def test_dac_step_limit_is_a_ceiling(crossed):
    check = check_of(crossed, "rx_dac", "largest step")
    assert crossed.judge(check, {"dac_max_step_mv": 3.1})[2]
    assert not crossed.judge(check, {"dac_max_step_mv": 6.2})[2]


def test_dac_bench_runs_both_decks_and_reads_the_transfer(crossed, tmp_path, monkeypatch):
    string = tmp_path / "string.sp"
    lines = [f'echo "string_mv_code{code} = {3.0 * code}"' for code in range(64)]
    string.write_text("* string\nVa a 0 1\nRa a 0 1k\n.control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n")
    bisection = tmp_path / "bisection.sp"
    lines = [f'echo "threshold_mv_code{code} = {2.0 * code}"\necho "bisected_string_mv_code{code} = {3.0 * code}"'
             for code in (0, 32, 63)]
    bisection.write_text("* bisection\nVa a 0 1\nRa a 0 1k\n.control\nop\n" + "\n".join(lines)
                         + "\n.endc\n.end\n")
    monkeypatch.setitem(crossed.BENCHES, "rx_dac", (str(string), str(bisection)))
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    found = crossed.run_one("rx_dac", "ss_cold", runs=tmp_path)
    assert found["error"] is None
    assert found["figures"]["dac_full_scale_mv"] == pytest.approx(126.0)
    assert found["figures"]["dac_max_step_mv"] == pytest.approx(2.0) and found["figures"]["dac_monotonic"] == 1


def test_failed_run_and_missing_run_both_fail(crossed):
    results = {("slicer", "ss_cold"): result("slicer", "ss_cold", {}, error="ngspice exited 1")}
    rows = [row for row in crossed.verdicts(results) if row[0].bench == "slicer"]
    states = {crossing: (name, passed) for _, crossing, _, name, passed in rows}
    assert states["ss_cold"] == ("run failed", False)
    assert states["ff_hot_lv"] == ("not run", False)


# ---------------------------------------------------------------------------
# Header and runs
# ---------------------------------------------------------------------------
def test_crossing_header_sets_each_range_end(crossed):
    text = crossed.header_text("ss_cold")
    assert "7nm_SS.pm" in text and ".temp 0" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text and ".param cscale=1.2" in text
    text = crossed.header_text("ff_hot_lv")
    assert "7nm_FF.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param rscale=0.8" in text


def test_deck_that_prints_nothing_is_an_error(crossed, tmp_path, monkeypatch):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet deck\nVa a 0 1\nRa a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setitem(crossed.BENCHES, "clk_ppf", str(deck))
    found = crossed.run_one("clk_ppf", "ss_cold", runs=tmp_path)
    assert found["error"] == "no figure printed" and found["figures"] == {}
    assert (tmp_path / "ss_cold" / "clk_ppf" / "result.json").is_file()


def test_deck_that_crashes_is_an_error(crossed, tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nXa a 0 nokit_cell\n.control\nop\necho \"value = 1\"\n.endc\n.end\n")
    monkeypatch.setitem(crossed.BENCHES, "clk_ppf", str(deck))
    found = crossed.run_one("clk_ppf", "ss_cold", runs=tmp_path)
    assert found["error"]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def test_table_marks_failures_and_says_it_is_generated(crossed):
    results = {("slicer", crossing): result("slicer", crossing, {"resolve_ps": 44.0}) for crossing in crossed.CROSSINGS}
    results[("slicer", "ss_cold")]["figures"]["resolve_ps"] = 52.5
    text, passed = crossed.render(results)
    assert text.startswith("<!-- generated by")
    assert "**52.5** fails" in text and "| slicer | resolve, 20 mV (ps) | ss_cold | resolve_ps | 52.5 | ≤ 50 |" in text
    assert not passed
