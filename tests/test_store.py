# ---------------------------------------------------------------------------
# test_store.py : keys, netlist reduction and entries of the block run store
# ---------------------------------------------------------------------------
import json
import multiprocessing
import pathlib
import re
import time

import pytest

from tercel import blocks, sim, store

NETLIST = """* cells of a bench
.param unit=1
.subckt amp in out vdd vss
Xs   in mid vdd vss  stage gain=2
Xb   mid out vdd vss  BUF
.ends amp

* a stage with a local subcircuit
.subckt stage a z vdd vss gain=1
.subckt inner p q
Xl  p q  leaf params: w=1
.ends inner
Xi  a z  inner
.ends stage

.subckt buf a z vdd vss
R1  a z  {10*unit}
.ends buf

.subckt leaf p q w=1
R1  p q  1k
.ends leaf

.subckt unused a z
Xu  a z  spare
.ends unused

.subckt spare a z
R1  a z  2k
.ends spare

.subckt wrapped a z
+ w=2
R1  a z  3k
.ends wrapped
"""


def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


# ---------------------------------------------------------------------------
# Netlist reduction
# ---------------------------------------------------------------------------
def test_reduction_keeps_reached_subcircuits_with_their_nested_ones():
    deck = "* top\nXa  in out vdd 0  amp\nR1 out 0 1k\n.control\nxnot a subckt\n.endc\n"
    reduced = store.reduce(NETLIST, [deck])
    assert subcircuits(reduced) == ["amp", "buf", "leaf", "stage", "inner"]
    assert ".param unit=1" in reduced
    assert "Xl  p q  leaf params: w=1" in reduced
    assert "* a stage" not in reduced


def test_reduction_follows_subcircuits_of_the_deck_and_its_includes():
    deck = "* top\n.subckt wrap a z\nXw a z  spare\n.ends wrap\n.subckt idle a z\nXi a z unused\n.ends idle\n"
    deck += "Xtop  n 0  wrap\n"
    include = "Xother  n m  WRAPPED w=3\n"
    reduced = store.reduce(NETLIST, [deck, include])
    assert subcircuits(reduced) == ["spare", "wrapped"]
    assert "+ w=2" in reduced


def test_reduction_drops_every_cell_that_no_instance_names():
    assert subcircuits(store.reduce(NETLIST, ["* top\nR1 a 0 1k\n"])) == []


def test_unclosed_subcircuit_or_nameless_instance_fails():
    with pytest.raises(store.StoreError):
        store.reduce(".subckt open a\nR1 a 0 1k\n", ["* top\n"])
    with pytest.raises(store.StoreError):
        store.reduce(NETLIST, ["* top\nXlone\n"])


# ---------------------------------------------------------------------------
# Keys
# ---------------------------------------------------------------------------
def project(root, leaf="1k", spare="2k", nested="R9 a 0 9k", header_temp=27):
    """A small project at root: netlist, header, a deck including a file that includes another."""
    (root / "inc").mkdir(parents=True, exist_ok=True)
    (root / "cells.spice").write_text(NETLIST.replace("R1  p q  1k", f"R1  p q  {leaf}")
                                      .replace("R1  a z  2k", f"R1  a z  {spare}"))
    (root / "wire.inc").write_text(".param wscale=1\n")
    (root / "header.spice").write_text(f"* tt\n.temp {header_temp}\n.param vdd=0.7\n.include \"{root}/wire.inc\"\n")
    (root / "inc" / "outer.inc").write_text(".include nested.inc\nXo  b 0  buf\n")
    (root / "inc" / "nested.inc").write_text(nested + "\n")
    return f"* deck\n.include {root}/inc/outer.inc\n.include sources.inc\nXa  in out vdd 0  amp\n.op\n.end\n"


def key_of(root, deck, sources="V1 in 0 1"):
    _, found = store.prepare(deck, "tt", {"sources.inc": sources + "\n"}, str(root / "cells.spice"),
                             str(root / "header.spice"), root=root)
    return found


def test_key_follows_reached_cells_includes_and_header(tmp_path):
    root = tmp_path / "project"
    base = key_of(root, project(root))
    assert key_of(root, project(root)) == base
    assert key_of(root, project(root, spare="5k")) == base
    assert key_of(root, project(root, leaf="5k")) != base
    assert key_of(root, project(root, nested="R9 a 0 8k")) != base
    assert key_of(root, project(root, header_temp=105)) != base
    assert key_of(root, project(root), sources="V1 in 0 0.9") != base
    deck = project(root)
    (root / "wire.inc").write_text(".param wscale=1.1\n")
    assert key_of(root, deck) != base


def test_key_is_the_same_for_a_copy_of_the_project(tmp_path):
    first, second = tmp_path / "one", tmp_path / "copy" / "two"
    assert key_of(first, project(first)) == key_of(second, project(second))


def test_key_fails_on_a_missing_include(tmp_path):
    root = tmp_path / "project"
    deck = project(root)
    (root / "inc" / "nested.inc").unlink()
    with pytest.raises(store.StoreError):
        key_of(root, deck)
    with pytest.raises(store.StoreError):
        store.prepare(deck, "tt", {}, str(root / "cells.spice"), str(root / "header.spice"), root=root)


def test_simulated_deck_holds_the_reduced_netlist(tmp_path):
    root = tmp_path / "project"
    text, _ = store.prepare(project(root), "tt", {"sources.inc": "V1 in 0 1\n"}, str(root / "cells.spice"),
                            str(root / "header.spice"), root=root)
    assert subcircuits(text) == ["amp", "buf", "leaf", "stage", "inner"]
    assert text.startswith("* deck\n* tt\n")


# ---------------------------------------------------------------------------
# Entries, with ngspice stood in for
# ---------------------------------------------------------------------------
class FakeSpice:
    """Writes a log and an output file as a run would, and counts its runs in a file."""

    def __init__(self, counter, code=0, seconds=0.0):
        self.counter, self.code, self.seconds = counter, code, seconds

    def __call__(self, command, folder, log_path):
        time.sleep(self.seconds)
        with open(self.counter, "a") as handle:
            handle.write(f"{command[-1]}\n")
        log = "Circuit: stub\nfigure = 2.5\n"
        pathlib.Path(log_path).write_text(log)
        (pathlib.Path(folder) / "out.txt").write_text("0 1\n1 2\n")
        return self.code, log, 1.5


@pytest.fixture
def fake(tmp_path, monkeypatch):
    spice = FakeSpice(tmp_path / "runs.txt")
    monkeypatch.setattr(sim, "execute", spice)
    return spice


def runs(spice):
    return spice.counter.read_text().split() if spice.counter.exists() else []


def small(tmp_path):
    root = tmp_path / "project"
    return project(root), str(root / "cells.spice"), str(root / "header.spice")


def test_hit_hands_over_the_stored_log_and_files(tmp_path, fake, own_store):
    deck, netlist, header = small(tmp_path)
    written = {"sources.inc": "V1 in 0 1\n"}
    first = store.run("first", deck, tmp_path / "a", "tt", written, netlist, header)
    second = store.run("second", deck, tmp_path / "b", "tt", written, netlist, header)
    assert runs(fake) == ["first.sp"]
    assert (first.reused, second.reused) == (False, True)
    assert first.key == second.key and second.cpu == 1.5
    assert second.log == first.log == (tmp_path / "b" / "second.log").read_text()
    assert (tmp_path / "b" / "out.txt").read_text() == "0 1\n1 2\n"
    assert subcircuits((tmp_path / "b" / "second.sp").read_text()) == ["amp", "buf", "leaf", "stage", "inner"]
    manifest = json.loads((own_store / first.key / store.MANIFEST).read_text())
    assert manifest["cpu_s"] == 1.5 and set(manifest["files"]) >= {"first.sp", "first.log", "out.txt"}


@pytest.mark.parametrize("damage, reason", [
    (lambda entry: (entry / "out.txt").unlink(), "out.txt is missing"),
    (lambda entry: (entry / "out.txt").write_text("0 1\n"), "out.txt differs"),
    (lambda entry: (entry / store.MANIFEST).unlink(), "no manifest"),
    (lambda entry: (entry / store.MANIFEST).write_text("{"), "cannot be read"),
])
def test_broken_entry_is_run_again_and_replaced(tmp_path, fake, own_store, damage, reason):
    deck, netlist, header = small(tmp_path)
    written = {"sources.inc": "V1 in 0 1\n"}
    first = store.run("pulse", deck, tmp_path / "a", "tt", written, netlist, header)
    damage(own_store / first.key)
    lines = []
    again = store.run("pulse", deck, tmp_path / "b", "tt", written, netlist, header, report=lines.append)
    assert runs(fake) == ["pulse.sp", "pulse.sp"]
    assert not again.reused and reason in again.broken
    assert any("is broken" in line and reason in line for line in lines)
    assert isinstance(store.check_entry(own_store / first.key, first.key), dict)


def test_stopped_run_is_cleared_and_made_again(tmp_path, fake, own_store):
    deck, netlist, header = small(tmp_path)
    written = {"sources.inc": "V1 in 0 1\n"}
    _, found = store.prepare(deck, "tt", written, netlist, header)
    stale = own_store / f"{found}.abc123.new"
    stale.mkdir(parents=True)
    (stale / "pulse.log").write_text("half a log\n")
    lines = []
    made = store.run("pulse", deck, tmp_path / "a", "tt", written, netlist, header, report=lines.append)
    assert not made.reused and runs(fake) == ["pulse.sp"]
    assert not stale.exists() and any("stopped" in line for line in lines)


def test_failed_run_leaves_no_entry_and_its_log_in_the_run_folder(tmp_path, fake, own_store):
    deck, netlist, header = small(tmp_path)
    fake.code = 1
    with pytest.raises(sim.SimError, match=str(tmp_path / "a")):
        store.run("pulse", deck, tmp_path / "a", "tt", {"sources.inc": "V1 in 0 1\n"}, netlist, header)
    assert (tmp_path / "a" / "pulse.log").is_file()
    assert [path.name for path in own_store.iterdir() if not path.name.endswith(".lock")] == []


def ask(deck, netlist, header, folder, result):
    found = store.run("pulse", deck, folder, "tt", {"sources.inc": "V1 in 0 1\n"}, netlist, header)
    pathlib.Path(result).write_text(json.dumps(found.reused))


def test_two_processes_asking_for_one_key_run_once(tmp_path, fake):
    deck, netlist, header = small(tmp_path)
    fake.seconds = 1.0
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=ask, args=(deck, netlist, header, tmp_path / f"run{n}", tmp_path / f"r{n}"))
               for n in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(60)
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert runs(fake) == ["pulse.sp"]
    assert sorted(json.loads((tmp_path / f"r{n}").read_text()) for n in range(2)) == [False, True]


# ---------------------------------------------------------------------------
# Runner, with ngspice
# ---------------------------------------------------------------------------
def test_runner_reuses_a_real_run_and_adds_no_cpu(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.op\n.control\nrun\n"
                    "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    made, again = (blocks.Runner("tt", tmp_path / name, progress=open("/dev/null", "w")) for name in ("a", "b"))
    for runner in (made, again):
        runner.netlist = str(netlist)
    _, log = made.run("divider", str(deck))
    _, log_again = again.run("divider", str(deck))
    assert sim.figures(log)["vb"] == pytest.approx(0.75)
    assert log_again == log
    assert list(made.cpu) == ["divider"] and made.reused == {}
    assert again.cpu == {} and list(again.reused) == ["divider"]
    assert set(made.cost_figures()) == {"cpu_divider_s", "cpu_reused_runs"}
    assert made.cost_figures()["cpu_reused_runs"] == 0
    assert again.cost_figures() == {"cpu_reused_runs": 1}
