import math

import pytest

from peplex.trim import Tester, TrimError, mismatch_db, trim


class ModelTester(Tester):
    """CG gain 0.75 + k/30 of nominal times `weight`; CS gain fixed at 1."""

    def __init__(self, weight, garble=None):
        self.weight = weight
        self.code = None
        self.reads = 0
        self.garble = garble

    def set_trim(self, code):
        assert 0 <= code <= 15
        self.code = code

    def read(self):
        self.reads += 1
        if self.garble is not None and self.reads == 2:
            return self.garble
        cg = self.weight * (0.75 + self.code / 30) * complex(0.6, -0.8)
        return cg, complex(-1.0, 0.0)


def best_code(weight):
    return max(k for k in range(16) if weight * (0.75 + k / 30) <= 1.0)


@pytest.mark.parametrize("weight", [1.0, 1.2, 0.84, 1.31, 0.801])
def test_known_answer(weight):
    result = trim(ModelTester(weight))
    assert result.code == best_code(weight)
    assert result.before_db == pytest.approx(20 * math.log10(weight * (0.75 + 8 / 30)))
    assert result.after_db == pytest.approx(20 * math.log10(weight * (0.75 + result.code / 30)))
    assert -0.3 < result.after_db <= 0


def test_unequal_readings_in_both_orders():
    low, high = ModelTester(0.9), ModelTester(1.1)
    assert trim(low).code > trim(high).code
    assert mismatch_db((2.0, 1.0)) == pytest.approx(6.0206, abs=1e-4)
    assert mismatch_db((1.0, 2.0)) == pytest.approx(-6.0206, abs=1e-4)


def test_search_order_and_read_back():
    balanced = ModelTester(1.0)
    assert [step[0] for step in trim(balanced).steps] == [8, 4, 6, 7]
    high = ModelTester(1.2)
    result = trim(high)
    assert [step[0] for step in result.steps] == [8, 4, 2, 3, 2]
    assert high.code == result.code == 2


@pytest.mark.parametrize("garble", [(1.0,), (float("nan"), 1.0), (0.0, 1.0), ("x", 1.0), None])
def test_garbled_reading_fails(garble):
    tester = ModelTester(1.0, garble=garble if garble is not None else "not a pair")
    with pytest.raises(TrimError):
        trim(tester)
