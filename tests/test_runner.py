# ---------------------------------------------------------------------------
# test_runner.py : block runs of one bench and the interp figures
# ---------------------------------------------------------------------------
import io
import pathlib
import threading

import numpy as np
import pytest

from tercel import blocks, sim

PS = 1e-12
PHASE_FILE = " code delay_ps step_ps\n" + "".join(f" {code}.0 {150 + 2 * code:.4f} 2.0\n" for code in range(64))


def interp_log(**changed):
    values = {name: float(number) for number, name in enumerate(blocks.INTERP_FIGURES)}
    values.update(monotonic=1.0, max_step_ps=3.07, min_step_ps=0.98)
    values.update(changed)
    # measure lines with trailing text come first, as ngspice prints them during the run
    lines = ["tck0                =  1.234e-10 at=  1.234e-10", "max_step            =  9.9e-12"]
    lines += [f"{name} = {value:g}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


class FakeSimulator:
    """Stands in for sim.run: writes the files the interp deck writes and counts every call."""

    def __init__(self, log=None, wait=None):
        self.calls = []
        self.log = interp_log() if log is None else log
        self.wait = wait
        self.lock = threading.Lock()

    def __call__(self, deck, folder, corner, netlist, header, name="run", cpu=None):
        with self.lock:
            self.calls.append(name)
        if self.wait is not None:
            self.wait.wait(5)
        folder = pathlib.Path(folder)
        (folder / "interp_phase.txt").write_text(PHASE_FILE)
        (folder / f"{name}.log").write_text(self.log)
        cpu[name] = 10.0 * len(self.calls)
        return self.log


@pytest.fixture
def fake(monkeypatch):
    simulator = FakeSimulator()
    monkeypatch.setattr(sim, "run", simulator)
    return simulator


def runner(folder, reuse=False):
    return blocks.Runner("tt", folder, reuse=reuse, progress=io.StringIO())


# ---------------------------------------------------------------------------
# One run a name
# ---------------------------------------------------------------------------
def test_run_read_twice_is_made_once(tmp_path, fake):
    made = runner(tmp_path)
    first = made.run("interp", "benches/interp.sp")
    again = made.run("interp", "benches/interp.sp")
    assert fake.calls == ["interp"] and first == again
    assert made.cost_figures() == {"cpu_interp_s": 10.0}


def test_each_name_is_made_in_its_own_folder(tmp_path, fake):
    made = runner(tmp_path)
    folder_a, _ = made.run("clock", "benches/slicer_aperture.sp", {"aperture_sources.inc": "a"})
    folder_b, _ = made.run("aperture", "benches/slicer_aperture.sp", {"aperture_sources.inc": "b"})
    assert fake.calls == ["clock", "aperture"]
    assert (folder_a, folder_b) == (tmp_path / "clock", tmp_path / "aperture")
    assert (folder_a / "aperture_sources.inc").read_text() == "a"
    assert made.cost_figures() == {"cpu_clock_s": 10.0, "cpu_aperture_s": 20.0}


@pytest.mark.parametrize("changed", [
    {"deck": "benches/clock_code.sp"},
    {"includes": {"clock_sources.inc": "other"}},
    {"header": "/nowhere/header.inc"},
])
def test_one_name_with_other_inputs_fails(tmp_path, fake, changed):
    made = runner(tmp_path)
    made.run("clock", "benches/slicer_aperture.sp", {"clock_sources.inc": "first"})
    asked = {"deck": "benches/slicer_aperture.sp", "includes": {"clock_sources.inc": "first"}, **changed}
    with pytest.raises(blocks.BlockError, match="different inputs"):
        made.run("clock", asked.pop("deck"), **asked)
    assert fake.calls == ["clock"]


def test_threads_asking_for_one_run_share_it(tmp_path, monkeypatch):
    release = threading.Event()
    simulator = FakeSimulator(wait=release)
    monkeypatch.setattr(sim, "run", simulator)
    made = runner(tmp_path)
    found = []
    threads = [threading.Thread(target=lambda: found.append(made.run("interp", "benches/interp.sp")))
               for _ in range(3)]
    for thread in threads:
        thread.start()
    release.set()
    for thread in threads:
        thread.join(10)
    assert simulator.calls == ["interp"] and len(found) == 3 and len(set(found)) == 1


def test_benches_never_share_a_run(tmp_path, fake):
    for name in ("model_tt", "lane_tt"):
        runner(tmp_path / name).run("interp", "benches/interp.sp")
    assert fake.calls == ["interp", "interp"]
    assert (tmp_path / "lane_tt" / "interp" / "interp.log").is_file()


def test_reuse_reads_only_the_bench_own_folder(tmp_path, fake):
    runner(tmp_path / "model_tt").run("interp", "benches/interp.sp")
    reused = runner(tmp_path / "model_tt", reuse=True)
    reused.run("interp", "benches/interp.sp")
    assert fake.calls == ["interp"] and reused.cost_figures() == {}
    # another bench's finished run of the same deck is not read
    runner(tmp_path / "lane_tt", reuse=True).run("interp", "benches/interp.sp")
    assert fake.calls == ["interp", "interp"]


def test_failed_run_is_not_handed_out(tmp_path, monkeypatch):
    calls = []

    def failing(deck, folder, corner, netlist, header, name="run", cpu=None):
        calls.append(name)
        cpu[name] = 1.0
        raise sim.SimError("ngspice exited 1")

    monkeypatch.setattr(sim, "run", failing)
    made = runner(tmp_path)
    for _ in range(2):
        with pytest.raises(sim.SimError):
            made.run("dac", "benches/rx_dac.sp")
    assert calls == ["dac", "dac"]


# ---------------------------------------------------------------------------
# Interp figures
# ---------------------------------------------------------------------------
def test_interp_figures_come_from_the_deck_echoes():
    figures = blocks.read_interp_figures(interp_log())
    assert figures["interp_monotonic"] == 1.0
    assert figures["interp_max_step_ps"] == pytest.approx(3.07)
    assert figures["interp_min_step_ps"] == pytest.approx(0.98)
    assert set(figures) == {f"interp_{name}" for name in blocks.INTERP_FIGURES}


def test_non_monotonic_table_reads_zero():
    assert blocks.read_interp_figures(interp_log(monotonic=0.0))["interp_monotonic"] == 0.0


@pytest.mark.parametrize("log", [
    interp_log(max_step_ps=None),
    interp_log(monotonic=None),
    interp_log().replace("max_step_ps = 3.07", "max_step_ps = nan"),
    "",
])
def test_missing_or_garbled_interp_figure_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.read_interp_figures(log)


def test_phase_table_and_figures_from_one_run(tmp_path, fake):
    made = runner(tmp_path)
    table = blocks.interp_run(made)
    delays = blocks.phase_table(made)
    assert fake.calls == ["interp"]
    assert np.array_equal(table.delays, delays)
    assert table.delays[0] == pytest.approx(150 * PS) and table.delays[63] == pytest.approx(276 * PS)
    assert table.figures["interp_max_step_ps"] == pytest.approx(3.07)


def test_interp_run_without_its_table_fails(tmp_path, monkeypatch):
    def no_table(deck, folder, corner, netlist, header, name="run", cpu=None):
        cpu[name] = 1.0
        return interp_log()

    monkeypatch.setattr(sim, "run", no_table)
    with pytest.raises(blocks.BlockError, match="interp_phase.txt"):
        blocks.interp_run(runner(tmp_path))
