# ---------------------------------------------------------------------------
# rows.py : sign-off rows of a bench and their summary
# ---------------------------------------------------------------------------
import math
import pathlib
import sys
import tomllib

from .corners import ROOT

CONFIG = ROOT / "signoff" / "tercel.toml"


class RowError(ValueError):
    pass


def spec_rows(config=CONFIG):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    config = pathlib.Path(config)
    with open(config, "rb") as handle:
        found = tomllib.load(handle)
    included = found.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = []
    for path in included:
        rows += spec_rows(ROOT / path)
    return rows + list(found.get("spec", []))


def bench_rows(bench, corner, config=CONFIG):
    """Rows judged from a bench's figures at a corner."""
    found = []
    for row in spec_rows(config):
        if "figure" not in row or "name" not in row:
            raise RowError(f"a spec row of {config} has no name or figure: {row}")
        owner, _, _ = row["figure"].partition(".")
        if owner == bench and corner in row.get("corners", [corner]):
            found.append(row)
    return found


def judge(row, figures):
    """Value, limit text and verdict of one row from a bench's figures (names without the bench's prefix)."""
    name = row["figure"].partition(".")[2]
    value = figures.get(name)
    limits = [(key, row[key]) for key in ("min", "max") if key in row]
    if not limits:
        raise RowError(f"row {row['name']} has neither min nor max")
    text = " ".join(f"{'>=' if key == 'min' else '<='} {bound:g}" for key, bound in limits)
    if value is None or not math.isfinite(value):
        return None, text, "no figure"
    met = all(value >= bound if key == "min" else value <= bound for key, bound in limits)
    verdict = "met" if met else ("stretch missed" if row.get("stretch") else "not met")
    return value, text, verdict


def summary(bench, corner, figures, stream=None, config=CONFIG):
    """A table on stream (standard error) of each row judged from the bench at the corner."""
    stream = sys.stderr if stream is None else stream
    lines = []
    for row in bench_rows(bench, corner, config):
        value, text, verdict = judge(row, figures)
        shown = "-" if value is None else f"{value:.4g}"
        lines.append((row["name"], row["figure"], shown, f"{text} {row.get('unit', '')}".strip(), verdict))
    if not lines:
        raise RowError(f"no row of {config} is judged from bench {bench} at {corner}")
    heads = ("row", "figure", "value", "limit", "verdict")
    widths = [max(len(line[column]) for line in lines + [heads]) for column in range(len(heads))]
    print(f"\n{bench} bench at {corner}", file=stream)
    for line in [heads] + lines:
        print("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip(), file=stream)
    return lines
