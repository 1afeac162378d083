"""Production trim of the CG-to-CS weight.

The tester applies a tone at RFIN and reads the CG-I and CS-I TIA outputs (TCGP/TCGN
and TCSP/TCSN).  The CG-side feedback resistor grows with the TRIM code, so the CG
reading rises monotonically with it; a binary search from the top bit finds the code
at which the CG reading just stays at or below the CS reading.
"""

import math
from abc import ABC, abstractmethod
from dataclasses import dataclass, field

BITS = 4


class TrimError(RuntimeError):
    pass


class Tester(ABC):
    """What the trim needs from a tester."""

    @abstractmethod
    def set_trim(self, code):
        """Drive TRIM[3:0] with `code`."""

    @abstractmethod
    def read(self):
        """Apply the test tone and return (CG-side, CS-side) complex amplitudes."""


@dataclass
class TrimResult:
    code: int
    before_db: float
    after_db: float
    steps: list = field(default_factory=list)


def mismatch_db(reading):
    """Gain mismatch CG over CS in dB, from one tester reading."""
    if not isinstance(reading, (tuple, list)) or len(reading) != 2:
        raise TrimError(f"a reading must be a (CG, CS) pair, not {reading!r}")
    sizes = []
    for name, value in zip(("CG", "CS"), reading):
        try:
            size = abs(complex(value))
        except (TypeError, ValueError) as exc:
            raise TrimError(f"the {name} reading {value!r} is not a number") from exc
        if not math.isfinite(size) or size <= 0:
            raise TrimError(f"the {name} reading {value!r} is zero or not finite")
        sizes.append(size)
    return 20 * math.log10(sizes[0] / sizes[1])


def trim(tester, bits=BITS):
    """Binary-search the code; returns the code and the mismatch before and after."""
    code = 0
    steps = []
    before = None
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        tester.set_trim(trial)
        error = mismatch_db(tester.read())
        steps.append((trial, error))
        if before is None:
            before = error
        if error <= 0:
            code = trial
    if steps[-1][0] == code:
        after = steps[-1][1]
    else:
        tester.set_trim(code)
        after = mismatch_db(tester.read())
        steps.append((code, after))
    return TrimResult(code=code, before_db=before, after_db=after, steps=steps)
