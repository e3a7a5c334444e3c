# ---------------------------------------------------------------------------
# test_lane_deck.py : drivers and neighbour sources of the lane decks
# ---------------------------------------------------------------------------
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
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
