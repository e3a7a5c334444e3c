# ---------------------------------------------------------------------------
# test_interp_deck.py : interp deck code writes against the code map
# ---------------------------------------------------------------------------
import math
import pathlib
import re

import pytest

from tercel import picode

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "interp.sp"
SOURCE = re.compile(r"^B(t\d+|si|sq)\s+(\S+)_b\s+0\s+V = \{vdd\} \* \((.*)\)\s*$")
TERM = re.compile(r"([+-])?\s*rise\((\d+)\)")
WRITES = 68


class DeckError(ValueError):
    pass


def register_lines(text):
    """Level of every register line after each write, from the deck's B sources (complements of the lines)."""
    lines = {}
    for row in text.splitlines():
        match = SOURCE.match(row)
        if not match:
            continue
        name, body = match.group(2), match.group(3).replace(" ", "")
        complement = 1 if body.startswith("1") else 0
        terms = TERM.findall(body[1:] if complement else body)
        if not terms or "".join(f"{sign}rise({write})" for sign, write in terms) != (body[1:] if complement else body):
            raise DeckError(f"source of {name} is not a sum of rise(w) terms: {body}")
        levels = []
        for state in range(WRITES + 1):
            level = complement + sum((-1 if sign == "-" else 1) for sign, write in terms if int(write) <= state)
            if level not in (0, 1):
                raise DeckError(f"source of {name} leaves the rails after write {state}")
            levels.append(1 - level)
        lines[name] = levels
    expected = [f"t{unit}" for unit in range(picode.UNITS)] + ["si", "sq"]
    if sorted(lines) != sorted(expected):
        raise DeckError(f"the deck drives lines {sorted(lines)}, not {sorted(expected)}")
    return [tuple(lines[name][state] for name in expected) for state in range(WRITES + 1)]


def code_after_write(write):
    """Code that the deck's written() and the control section take after write w."""
    return write - math.floor(write / 17)


def state_of_code(code):
    """State in which the control section reads code c (its last write)."""
    return code + math.floor(code / 16)


def test_deck_writes_follow_the_logic_sweep():
    assert register_lines(DECK.read_text()) == picode.sweep(0, picode.CODES)


def test_every_code_is_read_in_its_own_state():
    states = picode.sweep(0, picode.CODES)
    for code in range(picode.CODES + 1):
        assert states[state_of_code(code)] == picode.state(code % picode.CODES)
        assert states[state_of_code(code) - 1] != picode.state(code % picode.CODES) or code == 0


def test_write_times_count_one_code_a_thermometer_write():
    states = picode.sweep(0, picode.CODES)
    for write in range(1, WRITES + 1):
        units_moved = sum(before[:picode.UNITS] != after[:picode.UNITS] for before, after in zip(states, states[1:write + 1]))
        assert code_after_write(write) == units_moved


def test_swapped_write_is_caught():
    text = DECK.read_text().replace("rise(17) - rise(51)", "rise(16) - rise(51)")
    assert text != DECK.read_text()
    assert register_lines(text) != picode.sweep(0, picode.CODES)


def test_source_off_the_rails_fails():
    text = DECK.read_text().replace("rise(34) - rise(68)", "rise(34) + rise(68)")
    with pytest.raises(DeckError, match="sq"):
        register_lines(text)


def test_missing_line_fails():
    text = "\n".join(row for row in DECK.read_text().splitlines() if not row.startswith("Bt7 "))
    with pytest.raises(DeckError, match="not"):
        register_lines(text)
