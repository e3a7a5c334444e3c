# ---------------------------------------------------------------------------
# test_lane_deck.py : drivers, neighbour sources and word loads of the lane decks
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

INCLUDES = ("lane_front.inc", "clock_lane.inc")
NEIGHBOURS = ("na_tx", "nb_tx", "ca_tx", "cb_tx")


def instances(text, cell):
    """Node lists of every top-level instance of cell in a deck text."""
    found, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            depth += 1
        elif words[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and words[0].upper().startswith("X") and cell in words:
            found.append(words[1:words.index(cell)])
    return found


def deck(*names):
    return "\n".join((ROOT / "benches" / name).read_text() for name in names)


def driver_enables(text):
    drivers = instances(text, "tx_drv")
    if not drivers:
        raise ValueError("no tx_drv instance")
    return [set(nodes[1:9]) for nodes in drivers]


def test_each_driver_has_its_own_enable_register():
    text = deck(*INCLUDES)
    enables = driver_enables(text)
    assert len(enables) == 2
    assert all(len(nodes) == 1 for nodes in enables)
    assert enables[0].isdisjoint(enables[1])
    outputs = [nodes[1] for nodes in instances(text, "bench_reg")]
    for nodes in enables:
        assert outputs.count(next(iter(nodes))) == 1


def test_shared_enable_is_caught():
    shared = ("Xdrv   a  on on on on on on on on  p  vdd 0  tx_drv\n"
              "Xdrv_c b  on on on on on on on on  q  vdd 0  tx_drv\n")
    enables = driver_enables(shared)
    assert not enables[0].isdisjoint(enables[1])


def test_neighbour_lines_are_driven_by_bench_sources():
    text = deck(*INCLUDES)
    driven = {nodes[1] for nodes in instances(text, "bench_nbr")}
    assert driven == set(NEIGHBOURS)
    for name in NEIGHBOURS:
        sources = [line for line in text.splitlines() if re.match(rf"^[VIEGBH]\S*\s.*\b{name}\b", line, re.I)]
        assert not sources


def test_neighbour_source_has_a_series_resistor():
    text = deck("bench.inc")
    body = text[text.index(".subckt bench_nbr"):text.index(".ends bench_nbr")]
    assert re.search(r"^R\S*\s+\S+\s+pad\s", body, re.M)


def test_missing_driver_raises():
    with pytest.raises(ValueError):
        driver_enables("* no drivers\n")


def word_layout(text):
    """Deserialiser output of every full word register and of every pin load, by slicer copy."""
    full, pins = {}, {}
    for cell, found in (("rx_word", full), ("rx_word_pins", pins)):
        for nodes in instances(text, cell):
            match = re.fullmatch(r"q([de]\d)_(\d)", nodes[0])
            if not match:
                raise ValueError(f"{cell} input {nodes[0]} is no deserialiser output")
            found.setdefault(match.group(1), []).append(int(match.group(2)))
    return full, pins


def test_every_deserialiser_output_has_one_word_load():
    full, pins = word_layout(deck("lane.sp"))
    assert {copy: sorted(outputs) for copy, outputs in full.items()} == {"d0": list(lane.FULL_WORDS),
                                                                         "d1": list(lane.FULL_WORDS)}
    for copy in ("d0", "d1", "e0", "e1"):
        assert sorted(full.get(copy, []) + pins.get(copy, [])) == [0, 1, 2, 3]


def test_full_word_outputs_are_saved():
    text = deck("lane.sp")
    saved = set(re.findall(r"v\((\w+)\)", text[text.index(".save"):]))
    for number in (0, 1):
        for j in lane.FULL_WORDS:
            assert {f"wd{number}_{j}{k}" for k in range(4)} <= saved


def test_word_load_on_no_deserialiser_output_is_caught():
    with pytest.raises(ValueError):
        word_layout("Xw   sd0 ck1 ck05  vdes 0  rx_word_pins\n")
