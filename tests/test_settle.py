import math

import numpy as np
import pytest

from peplex.settle import SettleError, largest_step, settling

TIME = np.linspace(0, 10e-6, 4001)
TAU = 0.2e-6


def exponential(start, initial, final, tau=TAU):
    return np.where(TIME < start, initial, final + (initial - final) * np.exp(-(TIME - start) / tau))


@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0), (-1.0, -2.0)])
def test_exponential_known_answer(initial, final):
    # within 1% of a final value that sits a whole step away: tau ln(|step| / (0.01 |final|))
    values = exponential(1e-6, initial, final)
    expected = TAU * math.log(abs(final - initial) / (0.01 * abs(final)))
    assert settling(TIME, values, 1e-6, 5e-6) == pytest.approx(expected, abs=5e-9)


def test_twice_the_time_constant_gives_twice_the_time():
    fast = settling(TIME, exponential(1e-6, 1.0, 2.0), 1e-6, 5e-6)
    slow = settling(TIME, exponential(1e-6, 1.0, 2.0, 2 * TAU), 1e-6, 9e-6)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_flat_trace_settles_at_once():
    assert settling(TIME, np.full(TIME.shape, 3.0), 1e-6, 5e-6) == 0.0


def test_still_moving_fails():
    with pytest.raises(SettleError, match="still moving"):
        settling(TIME, exponential(1e-6, 1.0, 2.0, 3e-6), 1e-6, 5e-6)


@pytest.mark.parametrize("values", [np.full(TIME.shape, np.nan), np.ones(3), np.zeros(TIME.shape)])
def test_garbled_or_missing_input_fails(values):
    with pytest.raises(SettleError):
        settling(TIME, values, 1e-6, 5e-6)


def test_too_few_points_fails():
    with pytest.raises(SettleError, match="points"):
        settling(TIME, np.ones(TIME.shape), 1e-6, 1.001e-6)


def test_largest_step_known_answer_either_sign():
    up = np.where((TIME > 2e-6) & (TIME < 2.5e-6), 0.3, 0.0)
    down = np.where((TIME > 2e-6) & (TIME < 2.5e-6), -0.7, 0.0)
    assert largest_step(TIME, [up], 1e-6, 5e-6) == pytest.approx(0.3)
    assert largest_step(TIME, [down], 1e-6, 5e-6) == pytest.approx(0.7)
    assert largest_step(TIME, [up, down], 1e-6, 5e-6) == pytest.approx(0.7)
    assert largest_step(TIME, [down, up], 1e-6, 5e-6) == pytest.approx(0.7)


def test_largest_step_from_the_level_before():
    level = np.where(TIME < 1e-6, 1.0, 1.2)
    assert largest_step(TIME, [level], 1e-6, 5e-6) == pytest.approx(0.2)


def test_largest_step_needs_points_and_traces():
    with pytest.raises(SettleError):
        largest_step(TIME, [np.ones(TIME.shape)], 0.0, 5e-6)
    with pytest.raises(SettleError):
        largest_step(TIME, [], 1e-6, 5e-6)
    with pytest.raises(SettleError):
        largest_step(TIME, [np.ones(5)], 1e-6, 5e-6)
