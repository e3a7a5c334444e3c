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


# ---------------------------------------------------------------------------
# Serialiser clock drivers
# ---------------------------------------------------------------------------
SERIALISER_DECKS = ("lane_front.inc", "tx_edges.sp", "tx.sp", "tx_mux4.sp")
CKBUF_PINS = 12
BENCH_DRIVERS = ("bench_buf", "bench_inv", "bench_reg")


def clock_drivers(text):
    """Supply and bench source of the tx_ckbuf output on every clock and phase pin of the serialiser."""
    pins = [net for nodes in instances(text, "tx_mux2") for net in nodes[2:4]]
    pins += [net for nodes in instances(text, "tx_mux4") for net in nodes[4:8]]
    if not pins:
        raise ValueError("no serialiser in the deck")

    outputs = {}
    for nodes in instances(text, "tx_ckbuf"):
        if len(nodes) != 2 * CKBUF_PINS + 2:
            raise ValueError(f"tx_ckbuf instance has {len(nodes)} nodes")
        for net_in, net_out in zip(nodes[:CKBUF_PINS], nodes[CKBUF_PINS:2 * CKBUF_PINS]):
            outputs.setdefault(net_out, []).append((net_in, nodes[2 * CKBUF_PINS]))
    bench = {}
    for cell in BENCH_DRIVERS:
        for nodes in instances(text, cell):
            bench.setdefault(nodes[1], []).append((cell, nodes[0]))

    found = {}
    for pin in pins:
        if pin in bench or len(outputs.get(pin, [])) != 1:
            raise ValueError(f"serialiser pin {pin} is not driven by exactly one tx_ckbuf output")
        net_in, supply = outputs[pin][0]
        sources = bench.get(net_in, [])
        if len(sources) != 1 or sources[0][0] != "bench_inv":
            raise ValueError(f"tx_ckbuf input {net_in} is not driven by exactly one bench inverter")
        found[pin] = (supply, sources[0][1])
    return found


@pytest.mark.parametrize("name", SERIALISER_DECKS)
def test_serialiser_clocks_come_from_tx_ckbuf(name):
    found = clock_drivers(deck(name))
    assert len(found) == CKBUF_PINS
    supplies = {supply for supply, _ in found.values()}
    assert supplies == {"vserck"}
    assert all(source.endswith("_src") for _, source in found.values())


def test_lane_counts_the_serialiser_clock_supply():
    text = deck(*INCLUDES, "lane.sp")
    supply = {supply for supply, _ in clock_drivers(text).values()}
    assert supply == {lane.SUPPLIES["serialiser_clocks"]}

    # the supply feeds tx_ckbuf alone, and every lane supply is a source whose current is saved
    on_supply = [line.split()[-1] for line in text.splitlines()
                 if line.upper().startswith("X") and "vserck" in line.split()]
    assert on_supply == ["tx_ckbuf"]
    saved = set(re.findall(r"i\((\w+)\)", text[text.index(".save"):]))
    for name in lane.SUPPLIES.values():
        assert re.search(rf"^V{name[1:]}\s+{name}\s+0\s", text, re.M | re.I)
        assert name in saved


def test_pulse_deck_has_the_serialiser_clock_supply():
    assert re.search(r"^Vserck\s+vserck\s+0\s", deck("lane_pulse.sp"), re.M)


PINS = "p0 p1 p2 p3 ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3"


def small_deck(pins=PINS, first_source="bench_inv", extra=""):
    inputs = " ".join(f"i{k}" for k in range(CKBUF_PINS))
    lines = [f"Xckbuf  {inputs}  {pins}  vserck 0  tx_ckbuf",
             "Xmux4   q0 q1 q2 q3 p0 p1 p2 p3 serial  vser 0  tx_mux4",
             "Xmux2_0 d00 d01 ck0 ckb0 q0  vser 0  tx_mux2",
             "Xmux2_1 d10 d11 ck1 ckb1 q1  vser 0  tx_mux2",
             "Xmux2_2 d20 d21 ck2 ckb2 q2  vser 0  tx_mux2",
             "Xmux2_3 d30 d31 ck3 ckb3 q3  vser 0  tx_mux2"]
    lines += [f"Xb{k}  s{k}_src i{k}  vbench 0  {first_source if k == 0 else 'bench_inv'}" for k in range(CKBUF_PINS)]
    return "\n".join(lines) + "\n" + extra


def test_small_deck_passes():
    found = clock_drivers(small_deck())
    assert found["p0"] == ("vserck", "s0_src")
    assert found["ckb3"] == ("vserck", "s11_src")


@pytest.mark.parametrize("text", [
    small_deck(pins=PINS.replace("p0 ", "x0 "), extra="Xbp0  p0_src p0  vbench 0  bench_buf\n"),
    small_deck(extra="Xbp0  p0_src p0  vbench 0  bench_buf\n"),
    small_deck(extra="Xckbuf2  " + " ".join(f"j{k}" for k in range(CKBUF_PINS)) + f"  {PINS}  vserck 0  tx_ckbuf\n"),
    small_deck(first_source="bench_buf"),
    small_deck(extra="Xb0b  s0b_src i0  vbench 0  bench_inv\n"),
    small_deck(pins="p0 p1 p2 p3"),
], ids=["bench_buffer_pin", "pin_driven_twice", "two_ckbufs", "two_stage_source", "input_driven_twice", "short_ckbuf"])
def test_bench_driven_serialiser_clock_is_caught(text):
    with pytest.raises(ValueError):
        clock_drivers(text)


def test_deck_without_serialiser_raises():
    with pytest.raises(ValueError):
        clock_drivers("Xdrv  serial on on on on on on on on  pad  vdrv 0  tx_drv\n")
