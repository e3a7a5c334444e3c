# ---------------------------------------------------------------------------
# test_lane_bench.py : lane bench refuses missing inputs
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

from tercel import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, **environment):
    env = {**os.environ, "PYTHONPATH": str(ROOT / "model"), **environment}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", "tt", "--dir", str(tmp_path)],
                          capture_output=True, text=True, env=env, timeout=60)


def test_missing_netlist_fails_clearly(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr and "does not exist" in result.stderr


def test_missing_header_fails_clearly(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_failed_ngspice_run_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = "* broken deck\nR1 a 0 {undefined_parameter}\nV1 a 0 1\n.op\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path / "run", "tt", netlist=str(netlist))
