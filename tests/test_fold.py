import math

import pytest

from peplex.fold import CONVERSION, FoldError, figure_db, noise_factor, weights

SOURCE = 1e-18


def flat(level, highest=7):
    return {(n, side): level for n in range(1, highest + 1, 2) for side in (-1, 1)}


def test_weights_sum_to_pi_squared_over_8():
    table = weights(7)
    assert table[1] == 1 and table[3] == pytest.approx(1 / 9)
    assert sum(table.values()) == pytest.approx(math.pi ** 2 / 8)
    assert sum(weights(1).values()) == pytest.approx(math.pi ** 2 / 8)


def test_noiseless_stage_folds_the_antenna_alone():
    factor = noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8)
    assert figure_db(factor) == pytest.approx(0.912, abs=1e-3)


def test_added_noise_at_the_fundamental_counts_fully():
    total = flat(SOURCE)
    total[(1, -1)] += SOURCE
    total[(1, 1)] += SOURCE
    factor = noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1)


def test_harmonic_noise_counts_one_ninth():
    total = flat(SOURCE)
    total[(3, 1)] += 9 * SOURCE
    factor = noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 0.5)


def test_baseband_noise_uses_the_conversion():
    baseband = 2 * CONVERSION ** 2 * SOURCE
    factor = noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, baseband, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1)


def test_hot_bench_refers_the_antenna_to_290_kelvin():
    hot = 358.15
    factor = noise_factor(flat(SOURCE * 2), {-1: SOURCE, 1: SOURCE}, 0.0, hot)
    cold = noise_factor(flat(SOURCE * 2), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor - 1 == pytest.approx((cold - 1) * hot / 290)
    assert factor > cold


def test_missing_or_garbled_input_fails():
    total = flat(SOURCE)
    del total[(5, -1)]
    with pytest.raises(FoldError):
        noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    with pytest.raises(FoldError):
        noise_factor(flat(SOURCE), {1: SOURCE}, 0.0, 290.0)
    with pytest.raises(FoldError):
        noise_factor(flat(float("nan")), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    with pytest.raises(FoldError):
        noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, -1.0, 290.0)
    with pytest.raises(FoldError):
        figure_db(0.5)
