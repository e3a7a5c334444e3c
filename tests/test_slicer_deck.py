# ---------------------------------------------------------------------------
# test_slicer_deck.py : behavioural sources of the slicer deck
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

from tercel import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "slicer.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    """A time as the deck writes it (125p, 1n, 0, {tstep+5p}); None for a parameter expression."""
    text = text.strip()
    if text.startswith("{"):
        return None
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if match is None:
        raise ValueError(f"unreadable time {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """Netlist cards with their + continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def pwl_sources(text):
    """(name, [(time, value)]) of every B source written as V=pwl(time, ...)."""
    found = []
    for card in cards(text):
        if not card.upper().startswith("B"):
            continue
        match = re.search(r"V=pwl\(time,(.*)\)\s*$", card)
        if match is None:
            raise ValueError(f"{card.split()[0]} is not a pwl of time")
        items = [item.strip() for item in match.group(1).split(",")]
        if len(items) % 2:
            raise ValueError(f"{card.split()[0]} has an odd number of pwl entries")
        found.append((card.split()[0], [(seconds(items[k]), items[k + 1]) for k in range(0, len(items), 2)]))
    return found


def longest_run(text):
    stops = [seconds(match.group(1)) for match in re.finditer(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)]
    if not stops:
        raise ValueError("the deck runs no transient")
    return max(stops)


def flat_end_faults(text):
    """Sources whose last segment slopes or ends before the longest run, because a B source extends its last
    segment beyond its last point."""
    stop = longest_run(text)
    faults = []
    for name, points in pwl_sources(text):
        (_, before), (last, value) = points[-2], points[-1]
        if before != value or last is None or last < stop:
            faults.append(name)
    return faults


def test_every_source_of_the_deck_ends_flat():
    text = DECK.read_text()
    names = [name for name, _ in pwl_sources(text)]
    assert {"Bclock", "Binn", "Bstepn", "Bck4", "Bck4b", "Bck2", "Bck2b"} <= set(names)
    assert longest_run(text) == pytest.approx(900e-12)
    assert flat_end_faults(text) == []


def test_a_sloped_or_short_end_is_found():
    deck = ("t\nBa a 0 V=pwl(time, 0, 0, 10p, 0,\n+ 20p, {vdd})\nBb b 0 V=pwl(time, 0, 1, 500p, 1)\n"
            "Bc c 0 V=pwl(time, 0, 1, 2n, 1)\n.control\ntran 1p 900p\n.endc\n")
    assert flat_end_faults(deck) == ["Ba", "Bb"]


def test_garbled_sources_fail():
    with pytest.raises(ValueError):
        pwl_sources("t\nBa a 0 V=pwl(time, 0, 0, 10p)\n")
    with pytest.raises(ValueError):
        pwl_sources("t\nBa a 0 V=3*v(b)\n")
    with pytest.raises(ValueError):
        longest_run("t\nBa a 0 V=pwl(time, 0, 0, 1n, 0)\n")


# ---------------------------------------------------------------------------
# Input common mode
# ---------------------------------------------------------------------------
def control_section(text, title):
    """Lines of a ruled section of the deck's control block, up to the next ruled title."""
    lines = text.splitlines()
    start = lines.index(f"* {title}") + 2
    end = next(k for k in range(start, len(lines)) if lines[k].startswith("* ----"))
    return "\n".join(lines[start:end])


STUB = """common mode stub
Vvdd  vdd 0 0.7
Vck   ck  0 pulse(0 0.7 40p 20p 20p 42.5p 125p)
Vinp  inp 0 {inp}
Vinn  inn 0 pwl(0 0.48 150p 0.48 160p 0.43 270p 0.43 280p 0.47 400p 0.47)
.control
let lane_cm = 0.46
tran 1p 400p
{section}
.endc
.end
"""


def run_stub(tmp_path, section, inp="0.451"):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "stub.sp").write_text(STUB.replace("{inp}", inp).replace("{section}", section))
    result = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise sim.SimError(f"ngspice exited {result.returncode}")
    sim.check_log(log)
    return sim.figures(log)


def test_common_mode_of_a_known_record(tmp_path):
    # ck crosses mid-rail rising at 50, 175 and 300 ps; inn reads 0.43 V at the second and 0.47 V at the third
    found = run_stub(tmp_path, control_section(DECK.read_text(), "Input common mode"))
    assert found["cm_deck_v"] == pytest.approx((0.451 + 0.43 + 0.451 + 0.47) / 4, abs=1e-5)
    assert found["cm_lane_v"] == pytest.approx(0.46)
    assert found["cm_error_mv"] == pytest.approx(-9.5, abs=0.01)


def test_common_mode_with_a_missing_pin_or_clock_fails(tmp_path):
    section = control_section(DECK.read_text(), "Input common mode")
    with pytest.raises(sim.SimError):
        run_stub(tmp_path, section.replace("v(inn)", "v(absent)"))
    with pytest.raises(sim.SimError):
        run_stub(tmp_path, section.replace("rise=3", "rise=9"))
