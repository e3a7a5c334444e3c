# ---------------------------------------------------------------------------
# test_lane_progress.py : progress lines of the lane bench
# ---------------------------------------------------------------------------
import importlib.util
import io
import pathlib
import threading

import pytest

from tercel import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pauses_lie_before_the_end(lane):
    lines = lane.run_control(7e-9, step=2e-9)
    assert lines == [".control", "stop when time = 2n", "stop when time = 4n", "stop when time = 6n", "run",
                     "if time[length(time)-1] >= 2n", "resume", "end",
                     "if time[length(time)-1] >= 4n", "resume", "end",
                     "if time[length(time)-1] >= 6n", "resume", "end", ".endc"]


def test_no_pause_at_the_last_point(lane):
    # a resume after the last point would start the analysis again
    lines = lane.run_control(6e-9, step=2e-9)
    assert "stop when time = 6n" not in lines
    assert lines.count("resume") == sum(line.startswith("stop when") for line in lines) == 2


def test_run_that_stopped_early_is_not_resumed(tmp_path):
    """An aborted run must not be resumed, because a resume would start it again from zero."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    # the transient ends at 3 ns, short of the 4 ns pause that the control block expects
    deck = ["* early end", "V1 a 0 pulse(0 1 0 10p 10p 50p 100p)", "R1 a b 1k", "C1 b 0 10f", ".tran 1p 3n"]
    deck += [line for line in lane.run_control(9e-9, step=2e-9) if not line.startswith(".endc")]
    deck += ["let points = length(time)", "echo \"points $&points\"", ".endc", ".end"]
    (tmp_path / "early.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "early.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert log.count("condition met") == 1
    assert log.count("Initial Transient Solution") == 1
    points = int(log.split("points ")[1].split()[0])
    assert points > 1000


def test_short_run_has_no_pause(lane):
    assert lane.run_control(1e-9, step=2e-9) == [".control", "run", ".endc"]


def test_lane_sources_run_once(lane):
    text, _ = lane.lane_sources(0.7, 17, 18, 5e-9)
    assert text.count("\nrun\n") == 1
    assert text.index(".tran") < text.index(".control")


def test_fast_corners_take_the_shorter_step(lane):
    assert lane.lane_step("ff") == pytest.approx(2.5e-12)
    assert lane.lane_step("ff_hr") == pytest.approx(2.5e-12)
    assert lane.lane_step("tt") == pytest.approx(3e-12)
    assert lane.lane_step("ss_lr") == pytest.approx(3e-12)
    assert lane.RETRY_STEP < lane.FAST_STEP


def test_lane_sources_hold_the_step(lane):
    text, _ = lane.lane_sources(0.7, 17, 18, 5e-9, step=2.5e-12)
    assert ".tran 2p 5000p 0 2.5p\n" in text
    text, _ = lane.lane_sources(0.7, 17, 18, 5e-9)
    assert ".tran 2p 5000p 0 3p\n" in text


def test_pauses_are_read_from_the_log(lane):
    log = ("Initial Transient Solution\n1 : condition met: stop  when time = 2e-09\ndoAnalyses: pause requested\n"
           "2 : condition met: stop  when time = 4e-09\n")
    assert lane.simulated_marks(log) == pytest.approx([2e-9, 4e-9])
    assert lane.simulated_marks("Circuit: lane\n") == []


def test_follow_log_reports_each_pause_once(lane, tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("1 : condition met: stop  when time = 2e-09\n")
    done, lines = threading.Event(), []
    watcher = threading.Thread(target=lane.follow_log, args=(log, done, lines.append))
    watcher.start()
    while not lines:
        threading.Event().wait(0.1)
    log.write_text(log.read_text() + "2 : condition met: stop  when time = 4e-09\n")
    while len(lines) < 2:
        threading.Event().wait(0.1)
    threading.Event().wait(1.2)
    done.set()
    watcher.join()
    assert lines == ["lane: 2 ns simulated", "lane: 4 ns simulated"]


def test_runner_reports_start_end_and_failure(lane, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    stream = io.StringIO()
    runner = lane.ProgressRunner("tt", tmp_path / "runs", stream=stream)
    runner.netlist = str(netlist)
    deck = tmp_path / "ok.sp"
    deck.write_text("* small deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    runner.run("small", str(deck))
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken deck\nR1 a 0 {undefined_parameter}\nV1 a 0 1\n.op\n.end\n")
    with pytest.raises(sim.SimError):
        runner.run("broken", str(broken))
    lines = stream.getvalue().splitlines()
    assert lines[0] == "small: started"
    assert lines[1].startswith("small: ended, ")
    assert lines[2:] == ["broken: started", "broken: failed"]
