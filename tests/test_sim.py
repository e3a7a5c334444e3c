# ---------------------------------------------------------------------------
# test_sim.py : deck assembly, log checks and figure parsing
# ---------------------------------------------------------------------------
import concurrent.futures
import sys

import pytest

from tercel import corners, sim


def test_figures_parse_name_number_lines_only():
    log = "resolve_ps = 42.9\nnoise line\ntck = 1e-10 at= 2e-10\nprbs_errors = 0\n"
    assert sim.figures(log) == {"resolve_ps": 42.9, "prbs_errors": 0.0}


def test_log_error_raises_but_error_figure_passes():
    sim.check_log("prbs_errors = 0\nbit_errors = 3\n")
    with pytest.raises(sim.SimError):
        sim.check_log("Error: measure tpd failed\n")
    with pytest.raises(sim.SimError):
        sim.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_header_follows_corner_table():
    text = corners.header("ss_lr")
    assert "7nm_SS.pm" in text and ".temp 105" in text
    assert ".param vdd=0.665" in text and ".param rscale=0.8" in text and ".param cscale=1.2" in text


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        corners.header("nokit_corner")


def test_assemble_keeps_title_first_and_fills_root(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nothing a\n.ends\n")
    deck = "* title line\n.include $ROOT/channel/pad.sp\n.end\n"
    text = sim.assemble(deck, "tt", netlist=str(netlist))
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert "$ROOT" not in text and str(sim.ROOT / "channel" / "pad.sp") in text
    assert text.index(".param wscale=1.0") < text.index(".subckt nothing")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        sim.assemble("* t\n.end\n", "tt", netlist=str(tmp_path / "none.spice"))


# ---------------------------------------------------------------------------
# CPU of a run
# ---------------------------------------------------------------------------
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def test_cpu_counts_only_its_own_child_when_runs_overlap(tmp_path):
    jobs = {"short": 0.3, "long": 0.9}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = {name: pool.submit(sim.execute, [sys.executable, "-c", BUSY.format(seconds=seconds)], tmp_path,
                                   tmp_path / f"{name}.log")
                 for name, seconds in jobs.items()}
    for name, seconds in jobs.items():
        code, _, cpu = found[name].result()
        assert code == 0
        assert seconds <= cpu < seconds + 0.25


def test_failed_command_gives_its_exit_code_and_output(tmp_path):
    code, log, cpu = sim.execute([sys.executable, "-c", "print('half'); raise SystemExit(3)"], tmp_path,
                                 tmp_path / "run.log")
    assert code == 3 and "half" in log and cpu >= 0


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------
def test_printed_keeps_measures_and_repeats_in_order():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "tpi                 =  1.995015e-09 at=  1.995015e-09\n"
           "tpi                 =  2.121659e-09 at=  2.121659e-09\n"
           "monotonic = 1\nmax_step_ps = 3.071\n"
           "Total analysis time (seconds) = 0.3\nbad = nan\nlead = -4.5e-12 from= 0 to= 1e-9\n")
    assert sim.printed(log) == [("tpi", 1.995015e-09), ("tpi", 2.121659e-09), ("monotonic", 1.0),
                                ("max_step_ps", 3.071), ("lead", -4.5e-12)]


def test_printed_of_an_empty_log_is_empty():
    assert sim.printed("") == [] and sim.printed("no values here\n") == []
