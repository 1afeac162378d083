"""Noise folding of the 4-phase current-mode mixer, and the DSB noise factor.

The I path sees LO0 - LO2, two 25% pulse trains half a period apart.  Only odd
harmonics survive, each with 1/n of the fundamental's conversion, so noise at
n f_LO +/- f_IF reaches baseband with weight 1/n^2.  The weights sum to pi^2/8.
"""

import math

CONVERSION = math.sqrt(2) / math.pi   # baseband over RF current amplitude, 0.45
T0 = 290.0


class FoldError(ValueError):
    pass


def weights(highest=7):
    """{n: weight} for odd n up to `highest`; the rest of the series is put on `highest`."""
    if highest < 1 or highest % 2 == 0:
        raise FoldError("the highest harmonic must be odd and positive")
    table = {n: 1.0 / n ** 2 for n in range(1, highest + 1, 2)}
    table[highest] += math.pi ** 2 / 8 - sum(table.values())
    return table


def _density(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise FoldError(f"{name} must be a finite, non-negative density, not {value!r}")
    return float(value)


def noise_factor(rf_total, rf_source, baseband, temperature):
    """DSB noise factor at baseband.

    rf_total: {(n, side): output noise density of the RF stage at n f_LO + side f_IF},
              side in (-1, +1), every source included, for each odd n of weights().
    rf_source: {side: the part of rf_total[(1, side)] that is the antenna's own noise}.
    baseband: output noise density of the baseband stages, in the same output units,
              with the conversion already applied (TIAs, combiner).
    temperature: bench temperature in kelvin; the antenna noise is referred to 290 K.
    """
    table = weights(max(n for n, _ in rf_total) if rf_total else 1)
    total = 0.0
    for n, weight in table.items():
        for side in (-1, 1):
            if (n, side) not in rf_total:
                raise FoldError(f"no RF noise at harmonic {n}, side {side:+d}")
            total += weight * _density(rf_total[(n, side)], f"noise at {n}, {side:+d}")
    total *= CONVERSION ** 2
    source = CONVERSION ** 2 * sum(_density(rf_source.get(side, -1), f"source noise, side {side:+d}")
                                   for side in (-1, 1))
    if source <= 0:
        raise FoldError("the antenna contributes no noise")
    if not temperature > 0:
        raise FoldError("temperature must be in kelvin")
    added = total + _density(baseband, "baseband noise") - source
    return 1.0 + added / (source * T0 / temperature)


def figure_db(factor):
    if not factor >= 1:
        raise FoldError(f"a noise factor below 1 ({factor}) means a broken input")
    return 10 * math.log10(factor)
