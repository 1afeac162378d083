"""Canceller code from measured axis responses.

A response is the vector of complex tone amplitudes read at the outputs (for example
the leakage tone on the I and Q outputs).  The canceller adds, to first order, the
I-axis response times the I code plus the Q-axis response times the Q code, so the
code that nulls the leakage is a two-unknown least-squares problem in real numbers.
"""

import numpy as np

FULL_SCALE = 31


class SolveError(ValueError):
    pass


def _vector(response, name):
    vector = np.atleast_1d(np.asarray(response, dtype=complex))
    if vector.ndim != 1 or vector.size == 0:
        raise SolveError(f"{name} must be a non-empty vector of complex amplitudes")
    if not np.all(np.isfinite(vector)):
        raise SolveError(f"{name} holds a NaN or an infinity")
    return vector


def axis_responses(leakage, with_i, with_q, code_i, code_q):
    """Per-unit responses of the two axes, from runs at known codes on a single axis."""
    leakage = _vector(leakage, "leakage")
    with_i = _vector(with_i, "I-axis response")
    with_q = _vector(with_q, "Q-axis response")
    if not (leakage.shape == with_i.shape == with_q.shape):
        raise SolveError("responses must have the same length")
    if code_i == 0 or code_q == 0:
        raise SolveError("the known codes must not be zero")
    unit_i = (with_i - leakage) / code_i
    unit_q = (with_q - leakage) / code_q
    matrix = np.column_stack([unit_i, unit_q])
    stacked = np.vstack([matrix.real, matrix.imag])
    if np.linalg.matrix_rank(stacked, tol=1e-9 * np.abs(stacked).max()) < 2:
        raise SolveError("the two axes give parallel responses")
    return unit_i, unit_q


def correction(residual, unit_i, unit_q):
    """Real (I, Q) code change that best cancels `residual`."""
    residual = _vector(residual, "residual")
    matrix = np.column_stack([unit_i, unit_q])
    stacked = np.vstack([matrix.real, matrix.imag])
    target = -np.concatenate([residual.real, residual.imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return float(solution[0]), float(solution[1])


def clip(code):
    return int(max(-FULL_SCALE, min(FULL_SCALE, round(code))))


def solve(leakage, unit_i, unit_q):
    """Integer code (I, Q) that nulls `leakage`, each within +/-31."""
    step_i, step_q = correction(leakage, unit_i, unit_q)
    return clip(step_i), clip(step_q)


def refine(code, residual, unit_i, unit_q):
    """One refinement: the residual measured at `code` solved with the same axis responses."""
    step_i, step_q = correction(residual, unit_i, unit_q)
    return clip(code[0] + step_i), clip(code[1] + step_q)


SIGNS = ((1, 1), (-1, 1), (1, -1), (-1, -1))


def quadrant(leakage_for, units_for):
    """Integer code from the pair of banks whose signs its solution keeps.

    Each sign of an axis has its own bank, so a solve is only valid for the banks of the
    signs it returns.  leakage_for(signs) is the leakage with those banks at zero and
    units_for(signs) their per-unit responses (per unit of signed code).  Of the pairs whose
    solution keeps their signs, the one needing the smallest code is taken.
    """
    kept = []
    for signs in SIGNS:
        step_i, step_q = correction(leakage_for(signs), *units_for(signs))
        if step_i * signs[0] > -0.5 and step_q * signs[1] > -0.5:
            kept.append((abs(step_i) + abs(step_q), signs, (clip(step_i), clip(step_q))))
    if not kept:
        raise SolveError("no pair of banks keeps the signs of its own solution")
    _, signs, code = min(kept)
    return code, signs


def pins(code_i, code_q):
    """Pin levels (0 or 1) for a signed code per axis; the sign pin is set for a negative code."""
    levels = {}
    for axis, code in (("i", code_i), ("q", code_q)):
        if not isinstance(code, (int, np.integer)) or abs(code) > FULL_SCALE:
            raise SolveError(f"code {code!r} on the {axis.upper()} axis is not an integer within +/-31")
        levels[f"c{axis}s"] = 1 if code < 0 else 0
        for bit in range(5):
            levels[f"c{axis}{bit}"] = (abs(int(code)) >> bit) & 1
    return levels
