import numpy as np
import pytest

from peplex.solve import SolveError, axis_responses, pins, quadrant, refine, solve

# A made-up linear chain: two outputs, axes 80 degrees apart
UNIT_I = np.array([1.0 + 0.2j, -0.1 + 1.1j]) * 1e-3
UNIT_Q = np.array([0.1 + 0.95j, -1.0 + 0.05j]) * 1e-3


def response(leakage, code):
    return leakage + UNIT_I * code[0] + UNIT_Q * code[1]


def test_known_code_is_found():
    leakage = -response(np.zeros(2), (13, -7))
    units = axis_responses(leakage, response(leakage, (16, 0)), response(leakage, (0, 16)), 16, 16)
    assert np.allclose(units[0], UNIT_I) and np.allclose(units[1], UNIT_Q)
    assert solve(leakage, *units) == (13, -7)


def test_swapped_axes_swap_the_code():
    leakage = -response(np.zeros(2), (-5, 21))
    units = axis_responses(leakage, response(leakage, (16, 0)), response(leakage, (0, 16)), 16, 16)
    assert solve(leakage, *units) == (-5, 21)
    assert solve(leakage, units[1], units[0]) == (21, -5)


def test_refinement_fixes_a_compressed_first_read():
    target = (9, 17)
    leakage = -response(np.zeros(2), target)
    # the canceller-off run reads 0.8 dB low and 6 degrees late
    squashed = leakage * 10 ** (-0.8 / 20) * np.exp(-1j * np.radians(6))
    units = axis_responses(squashed, response(squashed, (16, 0)), response(squashed, (0, 16)), 16, 16)
    first = solve(squashed, *units)
    assert first != target
    assert refine(first, response(leakage, first), *units) == target


def test_full_scale_clips():
    leakage = -response(np.zeros(2), (45, -40))
    assert solve(leakage, UNIT_I, UNIT_Q) == (31, -31)


def test_parallel_axes_fail():
    leakage = np.array([1e-3, 1e-3j])
    with pytest.raises(SolveError):
        axis_responses(leakage, leakage + 16 * UNIT_I, leakage + 32 * UNIT_I, 16, 16)


def test_garbled_responses_fail():
    with pytest.raises(SolveError):
        axis_responses([np.nan, 1], [1, 1], [1, 1], 16, 16)
    with pytest.raises(SolveError):
        axis_responses([1, 1], [1, 1, 1], [1, 1], 16, 16)
    with pytest.raises(SolveError):
        axis_responses([1, 1], [2, 1], [1, 2], 0, 16)


def test_pins():
    assert pins(13, -7) == {"cis": 0, "ci0": 1, "ci1": 0, "ci2": 1, "ci3": 1, "ci4": 0,
                            "cqs": 1, "cq0": 1, "cq1": 1, "cq2": 1, "cq3": 0, "cq4": 0}
    with pytest.raises(SolveError):
        pins(32, 0)
    with pytest.raises(SolveError):
        pins(1.5, 0)


# four banks: each sign of an axis has its own drive, and the negative ones are turned
BANKS = {(1, 1): (UNIT_I, UNIT_Q),
         (-1, 1): (UNIT_I * np.exp(0.35j) * 1.2, UNIT_Q),
         (1, -1): (UNIT_I, UNIT_Q * np.exp(-0.5j) * 0.8),
         (-1, -1): (UNIT_I * np.exp(0.35j) * 1.2, UNIT_Q * np.exp(-0.5j) * 0.8)}


def banked(code):
    signs = (-1 if code[0] < 0 else 1, -1 if code[1] < 0 else 1)
    unit_i, unit_q = BANKS[signs]
    return unit_i * code[0] + unit_q * code[1]


def test_quadrant_finds_the_banks_of_each_sign():
    for target in [(12, 7), (-9, 14), (6, -11), (-15, -4)]:
        leakage = -banked(target)
        code, signs = quadrant(lambda signs: leakage, lambda signs: BANKS[signs])
        assert code == target
        assert signs == (1 if target[0] > 0 else -1, 1 if target[1] > 0 else -1)


def test_quadrant_does_not_take_a_code_across_a_sign():
    # solved on the positive banks alone this leakage wants a negative I code
    leakage = -banked((-6, -13))
    step = solve(leakage, *BANKS[(1, 1)])
    assert step != (-6, -13)
    assert quadrant(lambda signs: leakage, lambda signs: BANKS[signs])[0] == (-6, -13)


def test_quadrant_with_no_consistent_pair_fails():
    with pytest.raises(SolveError):
        quadrant(lambda signs: np.array([1e-3, 1e-3]),
                 lambda signs: (signs[0] * -UNIT_I, signs[1] * -UNIT_Q))
