# ---------------------------------------------------------------------------
# test_picode.py : interpolator code map tests
# ---------------------------------------------------------------------------
import pytest

from tercel import picode


def changed_lines(first, second):
    return [index for index in range(picode.LINES) if first[index] != second[index]]


def test_every_write_changes_one_line():
    states = picode.sweep(0, picode.CODES)
    assert states[0] == states[-1]
    for before, after in zip(states, states[1:]):
        assert len(changed_lines(before, after)) == 1


def test_downward_writes_change_one_line():
    for code in range(picode.CODES):
        before = picode.state(code)
        for after in picode.step_states(code, -1):
            assert len(changed_lines(before, after)) == 1
            before = after
        assert before == picode.state((code - 1) % picode.CODES)


@pytest.mark.parametrize("direction", [1, -1])
def test_signs_flip_only_at_zero_weight(direction):
    flips = 0
    for code in range(picode.CODES):
        before = picode.state(code)
        for after in picode.step_states(code, direction):
            line = changed_lines(before, after)[0]
            if line >= picode.UNITS:
                flips += 1
                i_weight, q_weight = picode.weights(before[:16], before[16], before[17])
                assert (i_weight if line == picode.UNITS else q_weight) == 0
            before = after
    assert flips == 4


def test_corner_signs():
    assert picode.weights(*picode.code_lines(16)) == (0, 16)
    assert picode.code_lines(16)[1:] == (0, 1)
    assert picode.weights(*picode.code_lines(32)) == (-16, 0)
    assert picode.code_lines(32)[1:] == (0, 0)
    assert picode.weights(*picode.code_lines(48)) == (0, -16)
    assert picode.code_lines(48)[1:] == (1, 0)
    assert picode.code_lines(0) == ([0] * 16, 1, 1)


def test_phase_advances_with_code():
    step = 360.0 / picode.CODES
    phases = [picode.phase_deg(*picode.code_lines(code)) for code in range(picode.CODES)]
    for code in range(picode.CODES):
        move = (phases[(code + 1) % picode.CODES] - phases[code]) % 360.0
        assert 0.5 * step < move < 1.5 * step


def test_sign_writes_keep_phase():
    for code in (15, 31, 47, 63):
        writes = picode.step_states(code, 1)
        assert len(writes) == 2
        first = picode.phase_deg(list(writes[0][:16]), writes[0][16], writes[0][17])
        second = picode.phase_deg(list(writes[1][:16]), writes[1][16], writes[1][17])
        assert first == pytest.approx(second)


def test_weights_sum_to_sixteen():
    for code in range(picode.CODES):
        i_weight, q_weight = picode.weights(*picode.code_lines(code))
        assert abs(i_weight) + abs(q_weight) == 16


@pytest.mark.parametrize("bad", [-1, 64, 2.0, "3", True])
def test_bad_code_is_refused(bad):
    with pytest.raises((ValueError, TypeError)):
        picode.code_lines(bad)


def test_wrong_line_count_is_refused():
    with pytest.raises(ValueError):
        picode.weights([0] * 15, 1, 1)
