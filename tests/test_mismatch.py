# ---------------------------------------------------------------------------
# test_mismatch.py : seeded netlists and offset measurements
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

from tercel import mismatch, offsets, picode

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mismatch as bench  # noqa: E402

CELL = """\
* ---------------------------------------------------------------------------
.subckt pair inp inn outp outn vss
Na   outn inp  s  vss nmos_rvt l=20n nfin=16  ; sixteen fins
Nb   outp inn  s  vss nmos_rvt l=20n
+ nfin=4
Rl   outp vss  1k
.ends pair
.subckt other a b
Nc   a b b b nmos_lvt l=20n nfin=1
.ends other
"""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def test_devices_come_from_the_netlist_with_continuations():
    ports, body = mismatch.subcircuits(CELL)["pair"]
    assert ports == ["inp", "inn", "outp", "outn", "vss"]
    assert mismatch.transistors(body, "pair") == [("Na", 16), ("Nb", 4)]


def test_seeded_copy_sets_every_device_and_is_fixed_by_seed():
    name, text, shifts = mismatch.seeded_copy(CELL, "pair", 7)
    assert name == "pair_s7" and text.startswith(".subckt pair_s7 inp inn outp outn vss")
    assert text.count("delvtrand=") == 2 and "Rl" in text
    assert mismatch.seeded_copy(CELL, "pair", 7)[2] == shifts
    assert mismatch.seeded_copy(CELL, "pair", 8)[2] != shifts


def test_draws_scale_with_one_over_root_nfin():
    wide = [mismatch.draw("pair", "Na", 16, seed) for seed in range(2000)]
    narrow = [mismatch.draw("pair", "Na", 1, seed) for seed in range(2000)]
    assert np.std(narrow) == pytest.approx(0.025, rel=0.06)
    assert np.std(wide) == pytest.approx(0.025 / 4, rel=0.06)


def test_missing_cell_nested_instance_or_bad_nfin_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_copy(CELL, "absent", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.transistors(["X1 a b pair"], "top")
    with pytest.raises(mismatch.MismatchError):
        mismatch.transistors(["N1 a b c d nmos_lvt l=20n nfin={n}"], "top")
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(".subckt open a\nN1 a a a a nmos_lvt nfin=1\n")


def test_interpolator_mirrors_found_by_unit_node():
    units = offsets.unit_devices((pathlib.Path(__file__).resolve().parents[1] / "analog" / "clk_pi.sp").read_text())
    assert len(units) == mismatch.UNITS and len(set(units)) == mismatch.UNITS


# ---------------------------------------------------------------------------
# Flip point
# ---------------------------------------------------------------------------
def test_flip_point_of_a_known_ramp():
    levels = np.linspace(-0.040, 0.040, 65)
    decisions = (levels > 0.0071).astype(int)
    # 0.0071 lies between the 0.00625 and 0.0075 steps, so the answer is their midpoint
    assert mismatch.flip_point(levels, decisions) == pytest.approx(0.006875)
    assert mismatch.flip_point(levels, (levels > -0.0121).astype(int)) == pytest.approx(-0.011875)


def test_flip_point_counts_through_a_bubble():
    levels = np.linspace(-0.01, 0.01, 21)
    decisions = (levels > 0.0025).astype(int)
    decisions[14] = 0
    decisions[12] = 1
    assert mismatch.flip_point(levels, decisions) == pytest.approx(0.0025)


def test_flip_point_out_of_range_or_garbled_fails():
    levels = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(mismatch.MismatchError):
        mismatch.flip_point(levels, np.zeros(21, dtype=int))
    with pytest.raises(mismatch.MismatchError):
        mismatch.flip_point(levels, np.ones(21, dtype=int))
    with pytest.raises(mismatch.MismatchError):
        mismatch.flip_point(levels[::-1], (levels > 0).astype(int))
    with pytest.raises(mismatch.MismatchError):
        mismatch.flip_point(levels, (levels > 0).astype(int)[:-1])
    with pytest.raises(mismatch.MismatchError):
        mismatch.flip_point(levels, np.where(levels > 0, 2, 0))


def test_crossings_and_samples_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    wave = np.sin(2 * math.pi * 8e9 * time - 0.3)
    rising = mismatch.crossings(time, wave, 0.0)
    assert rising[0] == pytest.approx(0.3 / (2 * math.pi * 8e9), abs=1e-14)
    assert np.diff(rising) == pytest.approx([125e-12] * (len(rising) - 1), abs=1e-14)
    falling = mismatch.crossings(time, wave, 0.0, rising=False)
    assert falling[0] - rising[0] == pytest.approx(62.5e-12, abs=1e-14)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample(time, wave, [2e-9])


# ---------------------------------------------------------------------------
# Statistics and worst cases
# ---------------------------------------------------------------------------
def test_spread_is_mean_plus_three_sigma():
    mean, sigma, extent = mismatch.spread([1.0, 3.0, -1.0, 5.0])
    assert mean == pytest.approx(2.0) and sigma == pytest.approx(math.sqrt(20 / 3))
    assert extent == pytest.approx(2.0 + 3 * math.sqrt(20 / 3))
    assert mismatch.spread([-1.0, -3.0, 1.0, -5.0])[2] == pytest.approx(extent)
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0])
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0, float("nan")])


def test_worst_in_both_orders():
    assert mismatch.worst({"tt": 9.0, "ss": 14.0}) == ("ss", 14.0)
    assert mismatch.worst({"ss": 14.0, "tt": 9.0}) == ("ss", 14.0)
    assert mismatch.worst({"tt": 14.0, "ss": 9.0}) == ("tt", 14.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst({})


def test_summary_names_the_worst_corner():
    figures = {}
    for corner, value in (("tt", 10.0), ("ss", 12.0), ("ff", 11.0)):
        for key in ("slicer_offset_3sigma_mv", "error_offset_3sigma_mv", "amp_offset_3sigma_mv",
                    "random_offset_rss_mv", "interp_step_max_ps", "interp_step_added_ps"):
            figures[f"{key}_{corner}"] = value
    figures["amp_offset_3sigma_mv_ff"] = 20.0
    figures["error_offset_3sigma_mv_tt"] = 14.5
    worst = bench.summary(figures, ["tt", "ss", "ff"])
    assert worst["slicer_offset_3sigma_mv_worst"] == 12.0 and worst["slicer_offset_3sigma_mv_worst_corner_ss"] == 1
    assert worst["amp_offset_3sigma_mv_worst"] == 20.0 and worst["amp_offset_3sigma_mv_worst_corner_ff"] == 1
    assert worst["error_offset_3sigma_mv_worst"] == 14.5 and worst["error_offset_3sigma_mv_worst_corner_tt"] == 1
    assert worst["interp_step_max_ps_worst"] == 12.0


def test_summary_without_the_interpolator_or_with_a_missing_figure():
    figures = {f"{key}_{corner}": 1.0 for corner in ("tt", "ss") for key in
               ("slicer_offset_3sigma_mv", "error_offset_3sigma_mv", "amp_offset_3sigma_mv", "random_offset_rss_mv")}
    assert "interp_step_max_ps_worst" not in bench.summary(figures, ["tt", "ss"])
    del figures["error_offset_3sigma_mv_ss"]
    with pytest.raises(KeyError):
        bench.summary(figures, ["tt", "ss"])


def test_report_of_known_offsets():
    found = {"slicer": {1: 2e-3, 2: -2e-3, 3: 6e-3}, "error": {1: 1e-3, 2: 3e-3, 3: 5e-3},
             "amp": {1: 0.0, 2: 1e-3, 3: -1e-3}, "error_nominal": (-0.080, -0.082),
             "level": {"code": 17, "zero": 0.0795, "lane_cm": 0.45, "dac_output": 0.090}, "lane_cm": 0.45}
    figures = bench.report("ss", found)
    assert figures["slicer_offset_mean_mv_ss"] == pytest.approx(2.0)
    assert figures["slicer_offset_3sigma_mv_ss"] == pytest.approx(2.0 + 3 * 4.0)
    assert figures["error_offset_mean_mv_ss"] == pytest.approx(3.0)
    assert figures["error_offset_3sigma_mv_ss"] == pytest.approx(3.0 + 3 * 2.0)
    assert figures["amp_offset_3sigma_mv_ss"] == pytest.approx(3.0)
    assert figures["error_threshold_mv_ss"] == pytest.approx(81.0)
    assert figures["error_code_ss"] == 17 and figures["zero_level_mv_ss"] == pytest.approx(79.5)
    assert figures["error_threshold_gain_ss"] == pytest.approx(0.9)
    assert "interp_step_max_ps_ss" not in figures


# ---------------------------------------------------------------------------
# Data-level code
# ---------------------------------------------------------------------------
def levels_of(threshold_codes):
    """decide() of a DAC whose code k reads above a settled zero from code threshold_codes on, with its calls."""
    calls = []

    def decide(code):
        calls.append(code)
        return 0.45, 0.08, code >= threshold_codes, 0.002 * code

    return decide, calls


@pytest.mark.parametrize("first", [1, 2, 17, 31, 32, 33, 62, 63])
def test_first_code_above_a_known_level(first):
    decide, calls = levels_of(first)
    code, found = offsets.first_code_above(decide)
    assert code == first and found[2] and found[3] == pytest.approx(0.002 * first) and len(calls) <= 7


def test_first_code_above_fails_when_the_last_code_stays_below():
    decide, _ = levels_of(64)
    with pytest.raises(offsets.OffsetError):
        offsets.first_code_above(decide)


def level_log(even=0.7, zero=0.08):
    return f"lane_cm = 0.45\nzero_level = {zero}\neven = {even}\nsupply = 0.7\ndac_output = 0.1\n"


def test_level_run_read():
    assert offsets.read_level(level_log()) == (0.45, 0.08, True, 0.1)
    assert offsets.read_level(level_log(-0.69)) == (0.45, 0.08, False, 0.1)


@pytest.mark.parametrize("log", [level_log(0.2), level_log(-0.3), level_log(zero=-0.01),
                                 level_log().replace("even = 0.7\n", ""), level_log().replace("0.08", "0.0.8")])
def test_unlatched_negative_or_garbled_level_runs_fail(log):
    with pytest.raises((offsets.OffsetError, mismatch.MismatchError)):
        offsets.read_level(log)


# ---------------------------------------------------------------------------
# Ramp deck
# ---------------------------------------------------------------------------
DAC = """\
.subckt rx_dac c0 c1 c2 c3 c4 c5 ref thp thn vdd vss
Nrep  thp ref s vss nmos_rvt l=20n nfin=96
Rs    s vss 256
.ends rx_dac
.subckt rx_slicer inp inn thp thn ck q qb vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=32
.ends rx_slicer
"""


def test_instances_follow_the_cell_ports():
    ports = ["c0", "c1", "c2", "c3", "c4", "c5", "ref", "thp", "thn", "vdd", "vss"]
    assert offsets.dac_card("X1", "rx_dac", ports, 37, "r", "p", "n") == "X1  hi lo hi lo lo hi r p n vdd 0  rx_dac"
    assert offsets.dac_card("X1", "rx_dac", ports[:6] + ports[7:], 0, "r", "p", "n").split()[1:8] == ["lo"] * 6 + ["p"]
    with pytest.raises(offsets.OffsetError):
        offsets.instance("X1", "rx_dac", ports + ["bias"], {port: port for port in ports})


def test_ramp_deck_drives_each_pair_as_the_lane():
    deck = offsets.slicer_deck(DAC, [1, 2, 3, 4], 0.452, code=17, zero_level=0.080)
    lines = deck.splitlines()
    assert ".param cm=0.452000" in lines and "Vsrcp  srcp  0 {cm}" in lines
    # two unseeded error slicers and four seeded slicers of each kind, a DAC for each pair
    assert sum(line.startswith("Xslcd") for line in lines) == 4 and sum(line.startswith("Xslce") for line in lines) == 6
    assert sum(line.startswith("Xdacd") for line in lines) == 2 and sum(line.startswith("Xdace") for line in lines) == 3
    assert "Xck0  ckin ck0 vbench 0 bench_buf nout=16 pout=24" in lines
    assert "Xck2  ckin ck2 vbench 0 bench_buf nout=32 pout=48" in lines
    assert all("{260*rscale}" in line for line in lines if line.startswith("Rin"))
    assert "Xdace0  lo lo lo lo lo lo ref thpe0 thne0 vdd 0  rx_dac" not in lines
    assert "Xdace0  hi lo lo lo hi lo ref thpe0 thne0 vdd 0  rx_dac" in lines
    assert "Xdace1  hi lo lo lo hi lo ref thpe1 thne1 vdd 0  rx_dac_s1" in lines
    assert "Xdacd1  lo lo lo lo lo lo ref thpd1 thnd1 vdd 0  rx_dac" in lines
    assert "Xslce3  inpe1 inne1 thpe1 thne1 ck3 qe3 qbe3 vdd 0 rx_slicer_s2" in lines
    # the error ramp is the data ramp moved down by the zero level, inn = cm - v
    data = next(line for line in lines if line.startswith("Vsrcnd"))
    error = next(line for line in lines if line.startswith("Vsrcne"))
    assert "{cm+0.020000}" in data and "{cm-0.020000}" in data
    # centred half a step above the zero level, 80 mV x 17 / 16.5
    assert "{cm+0.102424}" in error and "{cm+0.062424}" in error


def test_error_ramp_centre_of_a_known_level():
    assert offsets.error_centre(17, 0.080) == pytest.approx(0.0824242, abs=1e-7)
    assert offsets.error_centre(1, 0.004) == pytest.approx(0.008)
    with pytest.raises(offsets.OffsetError):
        offsets.error_centre(0, 0.08)


def test_level_deck_takes_the_front_end_levels_before_its_transient():
    deck = offsets.level_deck(DAC, 37)
    lines = deck.splitlines()
    assert "Xdace  hi lo hi lo lo hi ref thpe thne vdd 0  rx_dac" in lines
    assert "Xdacd  lo lo lo lo lo lo ref thpd thnd vdd 0  rx_dac" in lines
    assert lines.index("op") < lines.index("reset") < next(k for k, line in enumerate(lines) if line.startswith("tran"))
    assert "Vsrcn   srcn 0 {rest+zero}" in lines and "Rinne   srcn inne {260*rscale}" in lines


def test_ramp_deck_without_a_dac_fails():
    with pytest.raises(offsets.OffsetError):
        offsets.slicer_deck(DAC.split(".subckt rx_slicer")[0].replace("rx_dac", "other"), [1, 2], 0.45, 17, 0.08)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def test_values_read_from_a_log():
    log = "Doing analysis\namp_nom = 1.5e-3\namp_s1 = -2.0E-03\nnoise = 3 4\n"
    assert mismatch.read_values(log, ["amp_nom", "amp_s1"]) == {"amp_nom": 1.5e-3, "amp_s1": -2e-3}


def test_missing_or_garbled_log_values_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_values("amp_nom = 1.5e-3\n", ["amp_nom", "amp_s1"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_values("amp_nom = 1.5e-3\namp_s1 = 1.2.3\n", ["amp_nom", "amp_s1"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_values("amp_nom = nan\namp_s1 = 1e-3\n", ["amp_nom", "amp_s1"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_values("", ["amp_nom"])


def test_missing_raw_file_fails(tmp_path):
    from tercel import raw

    with pytest.raises(OSError):
        raw.read(tmp_path / "slicer.raw")
    (tmp_path / "slicer.raw").write_bytes(b"Title: cut short\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "slicer.raw")


# ---------------------------------------------------------------------------
# Interpolator
# ---------------------------------------------------------------------------
def test_equal_units_give_the_ideal_table():
    delays = mismatch.phase_table([1.0] * 16, [1.0] * 16)
    ideal = [picode.phase_deg(*picode.code_lines(code)) / 360 * 125e-12 for code in range(64)]
    assert np.allclose(np.mod(delays, 125e-12), np.mod(ideal, 125e-12), atol=1e-16)
    # the mid-quadrant step of atan(8/8) - atan(7/9) is the largest
    expected = math.degrees(math.atan(1.0) - math.atan(7 / 9)) / 360 * 125e-12
    assert mismatch.largest_step(delays) == pytest.approx(expected)


def test_a_strong_unit_widens_its_own_step():
    i_side, q_side = [1.0] * 16, [1.0] * 16
    q_side[7] = 1.3
    i_side[7] = 1.3
    nominal = np.diff(mismatch.phase_table([1.0] * 16, [1.0] * 16))
    steps = np.diff(mismatch.phase_table(i_side, q_side))
    assert steps[7] > nominal[7] * 1.1
    assert np.argmax(steps[:16] - nominal[:16]) == 7


def test_a_falling_table_fails():
    delays = np.linspace(0, 120e-12, 64)
    delays[10] = delays[9] - 1e-12
    with pytest.raises(mismatch.MismatchError):
        mismatch.largest_step(delays)


# ---------------------------------------------------------------------------
# Slicer record
# ---------------------------------------------------------------------------
def synthetic_record(offset, clock_phase=60e-12, invert=False):
    """Ramp, clock and q of an ideal slicer that decides 30 ps after each rising edge."""
    start, top, hold, end, stop = offsets.ramp_times()
    time = np.arange(0.0, stop, 0.25e-12)
    span = offsets.RAMP_SPAN
    level = np.interp(time, [0, start, top, top + hold, end, stop], [-span, -span, span, span, -span, -span])
    edges = np.arange(clock_phase, stop, offsets.PERIOD)
    clock = np.where((time - clock_phase) % offsets.PERIOD < offsets.PERIOD / 2, 0.7, 0.0)
    clock[time < clock_phase] = 0.0
    output = np.zeros_like(time)
    for edge in edges:
        decided = np.interp(edge, time, level) > offset
        output[time >= edge + 30e-12] = 0.7 * (decided != invert)
    return time, level, clock, output


def test_ramp_flips_find_a_known_offset():
    step = 2 * offsets.RAMP_SPAN / offsets.RAMP_CYCLES
    for offset in (-0.0131, 0.0, 0.0047):
        up, down = offsets.ramp_flips(*synthetic_record(offset), 0.7)
        assert abs(up - offset) <= step / 2 + 1e-6 and abs(down - offset) <= step / 2 + 1e-6
        assert abs((up + down) / 2 - offset) < step / 2
    assert offsets.ramp_flips(*synthetic_record(0.004), 0.7)[0] > offsets.ramp_flips(*synthetic_record(-0.004), 0.7)[0]


def test_ramp_flips_fail_on_inverted_output_or_offset_outside_the_ramp():
    with pytest.raises(mismatch.MismatchError):
        offsets.ramp_flips(*synthetic_record(0.002, invert=True), 0.7)
    with pytest.raises(mismatch.MismatchError):
        offsets.ramp_flips(*synthetic_record(0.020), 0.7)


def test_missing_netlist_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["--dir", str(tmp_path)]) == 1


def test_random_offsets_add_as_root_sum_square():
    assert offsets.random_offset(15.0, 10.0) == pytest.approx(18.03, abs=0.01)
    assert offsets.random_offset(10.0, 15.0) == pytest.approx(18.03, abs=0.01)
    with pytest.raises(offsets.OffsetError):
        offsets.random_offset(-1.0, 10.0)


def test_measured_table_map_returns_the_table_for_equal_units():
    measured = np.cumsum(np.linspace(1.0, 3.0, 64)) * 1e-12
    measured *= 125e-12 / (measured[-1] + 2e-12)
    assert np.allclose(mismatch.table_map([1.0] * 16, [1.0] * 16, measured), measured, atol=1e-18)
    i_side, q_side = [1.0] * 16, [1.0] * 16
    i_side[3] = q_side[3] = 1.3
    steps = np.diff(mismatch.table_map(i_side, q_side, measured))
    assert np.argmax(steps[:15] - np.diff(measured)[:15]) == 3
    with pytest.raises(mismatch.MismatchError):
        mismatch.table_map([1.0] * 16, [1.0] * 16, measured[:63])


def test_phase_table_file_read_and_checked(tmp_path):
    path = tmp_path / "interp_phase.txt"
    lines = [" code delay_ps step_ps"] + [f" {code:.10e} {150 + 1.95 * code:.6e} 1.95" for code in range(64)]
    path.write_text("\n".join(lines) + "\n")
    delays = offsets.read_phase_table(path)
    assert delays[0] == pytest.approx(150e-12) and delays[63] == pytest.approx((150 + 1.95 * 63) * 1e-12)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(offsets.OffsetError):
        offsets.read_phase_table(path)
    path.write_text("\n".join(lines[:-1] + [" 63 garbled"]) + "\n")
    with pytest.raises(offsets.OffsetError):
        offsets.read_phase_table(path)


# ---------------------------------------------------------------------------
# Offset table
# ---------------------------------------------------------------------------
def table_found(scale=1.0):
    """Seeds 1 to 8 at each corner: slicer +-4 mV and rx_amp +-3 mV, alternating, ss twice as large."""
    found = {}
    for corner in mismatch.TABLE_CORNERS:
        factor = scale * (2.0 if corner == "ss" else 1.0)
        found[corner] = {"slicer": {seed: (4e-3 if seed % 2 else -4e-3) * factor for seed in range(1, 9)},
                         "amp": {seed: (-3e-3 if seed % 2 else 3e-3) * factor for seed in range(1, 9)}}
    found["tt"]["slicer"][3] = 9e-3
    return found


def test_offset_table_round_trip():
    text = mismatch.table_text(table_found(), "python3 benches/mismatch.py --table tables/mismatch.txt")
    assert "generated by make mismatch" in text and "--table tables/mismatch.txt" in text
    table = mismatch.read_table(text)
    assert table["tt"]["slicer"][3] == pytest.approx(9e-3) and table["ss"]["amp"][2] == pytest.approx(6e-3)


def test_known_table_gives_known_bit_offsets():
    table = mismatch.read_table(mismatch.table_text(table_found(), "make mismatch"))
    expected = [1e-3, -1e-3, 6e-3, -1e-3, 1e-3, -1e-3, 1e-3, -1e-3]
    assert mismatch.bit_offsets(table, "tt") == pytest.approx(expected, abs=1e-9)
    assert mismatch.bit_offsets(table, "ss") == pytest.approx([2e-3, -2e-3] * 4, abs=1e-9)


def test_known_table_gives_known_random_offset():
    table = mismatch.read_table(mismatch.table_text(table_found(), "make mismatch"))
    # zero means, so the extents are 3 x 4 and 3 x 3 mV times sqrt(8/7), and their root-sum-square 15 mV times it
    assert mismatch.offset_extent(table, "ff") == pytest.approx(15e-3 * math.sqrt(8 / 7), rel=1e-6)
    assert mismatch.offset_extent(table, "ss") == pytest.approx(30e-3 * math.sqrt(8 / 7), rel=1e-6)
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset_extent(table, "ss_lr")


def table_lines():
    return mismatch.table_text(table_found(), "make mismatch").splitlines()


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("corner")],
    lambda lines: [line.replace("tt      3 ", "tt      x ") for line in lines],
    lambda lines: [line.replace("+9.000", "nan") for line in lines],
    lambda lines: [line.replace("+9.000", "9,0") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("ff")],
    lambda lines: [line for line in lines if not line.startswith("ss      5")],
    lambda lines: lines + ["tt      3     +1.000    +1.000"],
    lambda lines: lines + ["ss_lr   1     +1.000    +1.000"],
    lambda lines: lines + ["tt      9     +1.000"],
])
def test_garbled_offset_table_fails(edit):
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_table("\n".join(edit(table_lines())) + "\n")


def test_missing_offset_table_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="make mismatch"):
        mismatch.load_table(tmp_path / "mismatch.txt")


def test_table_needs_every_corner_and_seed():
    found = table_found()
    del found["ff"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.table_text(found, "make mismatch")
    found = table_found()
    del found["tt"]["amp"][4]
    with pytest.raises(mismatch.MismatchError):
        mismatch.table_text(found, "make mismatch")
    assert bench.main(["--table", "mismatch.txt", "--corner", "tt"]) == 1
    assert bench.main(["--table", "mismatch.txt", "--seeds", "5"]) == 1


def test_committed_table_reads():
    table = mismatch.load_table(pathlib.Path(__file__).resolve().parents[1] / "tables" / "mismatch.txt")
    for corner in mismatch.TABLE_CORNERS:
        assert 5e-3 < mismatch.offset_extent(table, corner) < 30e-3
        assert all(abs(offset) < 20e-3 for offset in mismatch.bit_offsets(table, corner))


def fake_ramp_run(monkeypatch, data_offsets, error_offsets, threshold, zero):
    """Stands in for the ramp run: ideal slicers with the given offsets, the error slicers about -threshold."""
    start, top, hold, end, stop = offsets.ramp_times()
    time = np.arange(0.0, stop, 0.25e-12)
    span = offsets.RAMP_SPAN
    ramp = np.interp(time, [0, start, top, top + hold, end, stop], [-span, -span, span, span, -span, -span])
    record = {"time": time, "v(srcp)": np.full_like(time, 0.45), "v(srcnd)": 0.45 - ramp,
              "v(srcne)": 0.45 - (ramp - zero)}
    for index, (data, error) in enumerate(zip(data_offsets, error_offsets)):
        phase = 60e-12 + (index % 2) * offsets.PERIOD / 2
        clock = np.where((time - phase) % offsets.PERIOD < offsets.PERIOD / 2, 0.7, 0.0)
        clock[time < phase] = 0.0
        record[f"v(ck{index})"] = clock
        for kind, level, flip in (("d", ramp, data), ("e", ramp - zero, error - threshold)):
            output = np.zeros_like(time)
            for edge in np.arange(phase, stop, offsets.PERIOD):
                output[time >= edge + 30e-12] = 0.7 * (np.interp(edge, time, level) > flip)
            record[f"v(q{kind}{index})"] = output
    monkeypatch.setattr(offsets.sim, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(offsets.raw, "read", lambda path: record)


def test_error_offsets_are_taken_from_the_unseeded_threshold(tmp_path, monkeypatch):
    # two unseeded slicers, then seeds 1 to 4; the error threshold is 83 mV and the zero level 81 mV
    data = [0.0, 0.0, 0.0061, -0.0042, 0.0, 0.0101]
    error = [0.0006, 0.0006, -0.0071, 0.0029, 0.0090, 0.0006]
    fake_ramp_run(monkeypatch, data, error, 0.083, 0.081)
    level = {"code": 20, "zero": 0.081, "lane_cm": 0.45, "dac_output": 0.1}
    found = offsets.slicer_offsets(tmp_path, "tt", None, [1, 2, 3, 4], 0.7, level)
    step = offsets.RAMP_SPAN / offsets.RAMP_CYCLES
    for seed in (1, 2, 3, 4):
        assert found["slicer"][seed] == pytest.approx(data[seed + 1], abs=step)
        assert found["error"][seed] == pytest.approx(error[seed + 1] - 0.0006, abs=step)
    assert found["error"][3] > found["error"][2] > found["error"][1]
    assert sum(found["error_nominal"]) / 2 == pytest.approx(-0.083 + 0.0006, abs=step)


def test_an_error_slicer_outside_its_ramp_fails(tmp_path, monkeypatch):
    fake_ramp_run(monkeypatch, [0.0] * 4, [0.0, 0.0, 0.0, 0.030], 0.083, 0.081)
    level = {"code": 20, "zero": 0.081, "lane_cm": 0.45, "dac_output": 0.1}
    with pytest.raises(offsets.OffsetError, match="s2 .error slicer"):
        offsets.slicer_offsets(tmp_path, "tt", None, [1, 2], 0.7, level)
