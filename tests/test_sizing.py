# ---------------------------------------------------------------------------
# test_sizing.py : committed gm/ID and delay tables
# ---------------------------------------------------------------------------
import itertools

import pytest

from tercel.sizing import CORNERS, FLAVOURS, ROOT, TableError, read_table

GMID = ROOT / "tables" / "gmid.txt"
DELAY = ROOT / "tables" / "delay.txt"


@pytest.fixture(scope="module")
def gmid():
    return read_table(GMID)


@pytest.fixture(scope="module")
def delay():
    return read_table(DELAY)


def curves(rows):
    key = lambda row: (row["corner"], row["device"], row["vds_V"])
    return itertools.groupby(sorted(rows, key=key), key=key)


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------
def test_tables_cover_every_corner_and_flavour(gmid, delay):
    found = {(row["corner"], row["device"]) for row in gmid["gm/ID grid"]}
    assert found == set(itertools.product(CORNERS, FLAVOURS))
    fo4 = delay["FO4 inverter delay"]
    assert {(row["corner"], row["vt"]) for row in fo4} == set(itertools.product(CORNERS, ("lvt", "rvt", "slvt")))


def test_short_line_raises(tmp_path):
    lines = DELAY.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("tt "))
    lines[index] = " ".join(lines[index].split()[:-1])
    garbled = tmp_path / "delay.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        read_table(garbled)


def test_word_in_number_column_raises(tmp_path):
    text = GMID.read_text().replace("tt      nmos_lvt   0.3500  10  ", "tt      nmos_lvt   x.3500  10  ", 1)
    garbled = tmp_path / "gmid.txt"
    garbled.write_text(text)
    with pytest.raises(TableError):
        read_table(garbled)


# ---------------------------------------------------------------------------
# Device figures
# ---------------------------------------------------------------------------
def test_gmid_falls_as_vgs_rises(gmid):
    for key, rows in curves(gmid["VGS sweep"]):
        rows = sorted(rows, key=lambda row: row["vgs_V"])
        values = [row["gmid_1/V"] for row in rows]
        assert all(later < earlier for earlier, later in zip(values, values[1:])), key


def test_grid_rows_hit_their_target(gmid):
    for row in gmid["gm/ID grid"]:
        assert row["gmid_1/V"] == pytest.approx(float(row["gmid_target"]), abs=0.01)


def test_gmid_stays_under_thermal_limit(gmid):
    # 1/UT at 0 C is 42.5 per volt and FinFET slopes are close to ideal
    assert max(row["gmid_1/V"] for row in gmid["VGS sweep"]) < 43


def test_ft_is_plausible(gmid):
    for row in gmid["gm/ID grid"]:
        assert row["ft_GHz"] > 0
        if float(row["gmid_target"]) <= 15:
            assert 50 < row["ft_GHz"] < 1000, row
    typical = [row for row in gmid["gm/ID grid"]
               if row["corner"] == "tt" and row["device"] == "nmos_lvt" and row["gmid_target"] == "10"]
    assert all(200 < row["ft_GHz"] < 600 for row in typical)


# ---------------------------------------------------------------------------
# Inverter delay
# ---------------------------------------------------------------------------
def test_fo4_orders_with_corner(delay):
    mean = {(row["corner"], row["vt"], row["nfin_n"]): row["mean_ps"] for row in delay["FO4 inverter delay"]}
    for (corner, vt, fins), value in mean.items():
        if corner == "tt":
            assert mean[("ss", vt, fins)] > value > mean[("ff", vt, fins)]


def test_fo4_exceeds_fo1(delay):
    fo1 = {(row["corner"], row["vt"], row["nfin_n"]): row["mean_ps"] for row in delay["FO1 inverter delay"]}
    for row in delay["FO4 inverter delay"]:
        assert 2 * fo1[(row["corner"], row["vt"], row["nfin_n"])] < row["mean_ps"] < 100
