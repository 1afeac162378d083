import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import frontend as fe  # noqa: E402

# A made-up canceller at RFIN: one bank a sign of each axis, each with its own zero and unit
UNITS = {("i", 1): 1.7e-3, ("i", -1): 1.6e-3 * cmath.exp(-1j * math.radians(20)),
         ("q", 1): 1.9e-3j, ("q", -1): 1.8e-3j * cmath.exp(-1j * math.radians(17))}
ZEROS = {(1, 1): 2e-4, (-1, 1): 3e-4j, (1, -1): -1e-4, (-1, -1): 1e-4 - 2e-4j}
LEAKAGE = 0.031 * cmath.exp(1j * math.radians(200))


def canceller(code_i, code_q):
    signs = (-1 if code_i < 0 else 1, -1 if code_q < 0 else 1)
    return (ZEROS[signs] + UNITS[("i", signs[0])] * abs(code_i) * signs[0]
            + UNITS[("q", signs[1])] * abs(code_q) * signs[1])


def reader(leakage):
    """rfin(code_i, code_q, signs) of the bench, with the leakage and replica on."""
    def rfin(code_i, code_q, signs=None):
        if signs is not None and code_i == 0 and code_q == 0:
            return leakage + ZEROS[signs]
        return leakage + canceller(code_i, code_q)
    return rfin


def test_turned_leakage_gives_the_code_of_a_reading_at_that_phase():
    found = fe.null_codes(reader(LEAKAGE), LEAKAGE, (0, 90, 180, 270), refine=True)
    for phase in (90, 180, 270):
        turned = LEAKAGE * cmath.exp(1j * math.radians(phase))
        direct = fe.null_codes(reader(turned), refine=True)[0]
        assert found[phase][0] == direct[0]
        assert found[phase][1:] == pytest.approx(direct[1:])


def test_each_phase_nulls_its_own_leakage():
    found = fe.null_codes(reader(LEAKAGE), LEAKAGE, (0, 90, 180, 270), refine=True)
    codes = {phase: found[phase][0] for phase in found}
    assert codes[0] != codes[180]
    for phase, (code, before, after) in found.items():
        turned = LEAKAGE * cmath.exp(1j * math.radians(phase))
        assert before == pytest.approx(abs(turned + ZEROS[(1, 1)]))
        assert after == pytest.approx(abs(turned + canceller(*code)))
        assert after < before / 10


def test_phase_order_does_not_matter():
    forward = fe.null_codes(reader(LEAKAGE), LEAKAGE, (90, 270), refine=True)
    backward = fe.null_codes(reader(LEAKAGE), LEAKAGE, (270, 90), refine=True)
    assert forward == backward


def test_turning_without_the_leakage_reading_fails():
    with pytest.raises(fe.BenchError):
        fe.null_codes(reader(LEAKAGE), 0j, (0, 90))


def test_single_phase_matches_null_code():
    assert fe.null_code(reader(LEAKAGE), refine=True) == fe.null_codes(reader(LEAKAGE), refine=True)[0]
