# ---------------------------------------------------------------------------
# test_rows.py : sign-off rows of a bench and their summary
# ---------------------------------------------------------------------------
import io

import pytest

from tercel import rows

LIMITS = """
[[spec]]
name   = "errors"
figure = "lane.prbs_errors"
max    = 0

[[spec]]
name    = "energy"
figure  = "lane.energy_pj_per_bit"
max     = 1.3
corners = ["tt"]

[[spec]]
name    = "energy_stretch"
figure  = "lane.energy_pj_per_bit"
max     = 0.7
corners = ["tt"]
stretch = true

[[spec]]
name   = "lock"
figure = "model.lock_words"
max    = 2000
"""

CONFIG = """
include = "{limits}"

[[spec]]
name   = "height"
figure = "lane.eye_height_mv"
min    = 70
unit   = "mV"
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def test_rows_of_a_bench_at_a_corner(config):
    assert [row["name"] for row in rows.bench_rows("lane", "tt", config)] == [
        "errors", "energy", "energy_stretch", "height"]
    assert [row["name"] for row in rows.bench_rows("lane", "ss", config)] == ["errors", "height"]
    assert [row["name"] for row in rows.bench_rows("model", "ss", config)] == ["lock"]


@pytest.mark.parametrize("value, verdict", [(70, "met"), (69.9, "not met"), (None, "no figure"),
                                            (float("nan"), "no figure")])
def test_minimum(value, verdict):
    row = {"name": "height", "figure": "lane.eye_height_mv", "min": 70}
    figures = {} if value is None else {"eye_height_mv": value}
    assert rows.judge(row, figures)[2] == verdict


@pytest.mark.parametrize("value, verdict", [(0, "met"), (1, "not met")])
def test_maximum(value, verdict):
    assert rows.judge({"name": "e", "figure": "lane.prbs_errors", "max": 0}, {"prbs_errors": value})[2] == verdict


def test_stretch_miss_is_named_apart():
    row = {"name": "s", "figure": "lane.energy_pj_per_bit", "max": 0.7, "stretch": True}
    assert rows.judge(row, {"energy_pj_per_bit": 0.9})[2] == "stretch missed"


def test_summary_lists_every_row(config):
    stream = io.StringIO()
    lines = rows.summary("lane", "tt", {"prbs_errors": 2, "energy_pj_per_bit": 0.5}, stream, config)
    assert [(line[0], line[4]) for line in lines] == [
        ("errors", "not met"), ("energy", "met"), ("energy_stretch", "met"), ("height", "no figure")]
    text = stream.getvalue()
    assert "lane bench at tt" in text and "<= 1.3" in text and ">= 70 mV" in text


def test_bench_without_rows_fails(config):
    with pytest.raises(rows.RowError):
        rows.summary("logic", "tt", {}, io.StringIO(), config)


def test_row_without_a_limit_fails():
    with pytest.raises(rows.RowError):
        rows.judge({"name": "x", "figure": "lane.x"}, {"x": 1})


def test_project_configuration_judges_the_error_slicer():
    names = [row["name"] for row in rows.bench_rows("lane", "ff")]
    assert "error_slicer_agreement" in names and "model_margin_agreement" in names
    assert "energy" not in names
