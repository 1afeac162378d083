import math

import pytest

from peplex.trim import Tester, TrimError, TrimRangeError, TrimStepError, mismatch_db, trim


class ModelTester(Tester):
    """CG gain 0.75 + k/30 of nominal times `weight`; CS gain fixed at 1."""

    def __init__(self, weight, garble=None, bit_steps=None, stuck=None, swapped=False, noise=(), slope=1.0):
        self.weight = weight
        self.code = None
        self.reads = 0
        self.garble = garble
        self.bit_steps = bit_steps or {}
        self.stuck = stuck or {}
        self.swapped = swapped
        self.noise = noise
        self.slope = slope

    def set_trim(self, code):
        assert 0 <= code <= 15
        self.code = code

    def gain(self, code):
        for bit, level in self.stuck.items():
            code = code | (1 << bit) if level else code & ~(1 << bit)
        units = sum(self.bit_steps.get(bit, 1) * (code & (1 << bit)) for bit in range(4))
        return self.weight * (0.75 + units / 30) ** self.slope

    def read(self):
        self.reads += 1
        if self.garble is not None and self.reads == 2:
            return self.garble
        cg = self.gain(self.code) * complex(0.6, -0.8)
        if self.noise:
            cg *= 10 ** (self.noise[(self.reads - 1) % len(self.noise)] / 20)
        cs = complex(-1.0, 0.0)
        return (cs, cg) if self.swapped else (cg, cs)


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
    assert [step[0] for step in result.steps] == [8, 4, 2, 3]
    assert high.code == result.code == 2
    assert high.reads == 4
    assert result.after_db == pytest.approx(20 * math.log10(1.2 * (0.75 + 2 / 30)))
    lowest = ModelTester(1.31)
    result = trim(lowest)
    assert [step[0] for step in result.steps] == [8, 4, 2, 1, 0]
    assert lowest.code == result.code == 0


@pytest.mark.parametrize("garble", [(1.0,), (float("nan"), 1.0), (0.0, 1.0), ("x", 1.0), None])
def test_garbled_reading_fails(garble):
    tester = ModelTester(1.0, garble=garble if garble is not None else "not a pair")
    with pytest.raises(TrimError):
        trim(tester)


# weight outside the bank's range

@pytest.mark.parametrize("weight, cause, code", [
    (1.45, "too strong even at code 0", 0),
    (0.70, "too weak even at code 15", 15),
])
def test_weight_outside_the_bank_fails(weight, cause, code):
    tester = ModelTester(weight)
    with pytest.raises(TrimRangeError, match=cause) as failure:
        trim(tester)
    assert tester.code == code
    assert "code 8: " in str(failure.value)
    assert tester.reads <= 5


@pytest.mark.parametrize("weight, code, passes", [
    (1.38, 0, True),
    (1.40, 0, False),
    (0.782, 15, True),
    (0.776, 15, False),
])
def test_one_step_left_at_either_end(weight, code, passes):
    # 0.30 and 0.42 dB left at code 0, where a step is 0.38 dB;
    # 0.20 and 0.26 dB left at code 15, where a step is 0.24 dB
    tester = ModelTester(weight)
    if passes:
        result = trim(tester)
        assert result.code == code
        assert result.after_db == pytest.approx(20 * math.log10(tester.gain(code)))
    else:
        with pytest.raises(TrimRangeError):
            trim(tester)
        assert tester.code == code


# readings that do not follow the bank

@pytest.mark.parametrize("weight", [0.85, 1.0, 1.15, 1.3])
def test_swapped_channels_fail(weight):
    with pytest.raises(TrimStepError, match="wrong way round") as failure:
        trim(ModelTester(weight, swapped=True))
    assert "code 8: " in str(failure.value)


@pytest.mark.parametrize("fault", [
    dict(bit_steps={2: 0}),
    dict(bit_steps={1: 2}),
    dict(bit_steps={0: 0}),
    dict(bit_steps={0: 2}),
    dict(stuck={2: 0}),
    dict(stuck={2: 1}),
    dict(stuck={1: 1}),
], ids=["bit2_none", "bit1_double", "bit0_none", "bit0_double", "bit2_low", "bit2_high", "bit1_high"])
@pytest.mark.parametrize("weight", [0.85, 1.0, 1.15, 1.3])
def test_broken_bit_fails(fault, weight):
    tester = ModelTester(weight, **fault)
    with pytest.raises(TrimStepError, match="trim bit is missing or far off") as failure:
        trim(tester)
    assert "code 8: " in str(failure.value)
    assert tester.reads <= 5


# good parts that the checks must pass

@pytest.mark.parametrize("size", [0.005, 0.03])
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("weight", [1.0, 1.2, 0.84, 1.31])
def test_noisy_readings_pass(size, order, weight):
    tester = ModelTester(weight, noise=(order * size, -order * size))
    result = trim(tester)
    assert result.code == best_code(weight)
    assert tester.reads == len(result.steps) <= 5


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("weight", [0.85, 1.0, 1.15])
def test_short_transistor_steps_pass(order, weight):
    # the transistor bank's steps come out up to 22% short of the resistor ratio
    tester = ModelTester(weight, noise=(order * 0.03, -order * 0.03), slope=0.8)
    result = trim(tester)
    code = max(k for k in range(16) if tester.gain(k) <= 1.0)
    assert result.code == code


@pytest.mark.parametrize("bit", [0, 1, 2])
@pytest.mark.parametrize("weight", [0.9, 1.0, 1.1])
def test_missing_bit_on_short_transistor_steps_fails(bit, weight):
    with pytest.raises(TrimStepError, match="trim bit"):
        trim(ModelTester(weight, bit_steps={bit: 0}, slope=0.8))
