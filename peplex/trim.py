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

# A step between two reads may be off the bank's by half of itself, because a missing
# or doubled bit puts it off by all of it. The transistor bank's steps come out up to a
# quarter short of the resistor ratio (cgnr at tt and ff), which leaves 0.06 dB of the
# smallest step, 0.24 dB, for the noise of its two readings.
STEP_TOLERANCE = 0.5


class TrimError(RuntimeError):
    pass


class TrimRangeError(TrimError):
    """The weight lies outside the bank's range."""


class TrimStepError(TrimError):
    """The readings do not move with the code as the bank says."""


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


def bank_gain(code):
    """CG gain at `code` relative to nominal, as the feedback bank scales R_F."""
    return 0.75 + code / 30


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


def bank_step_db(gain, start, end):
    return 20 * math.log10(gain(end) / gain(start))


def describe(steps):
    return ", ".join(f"code {code}: {error:+.3f} dB" for code, error in steps)


def check_steps(steps, gain):
    moves = []
    for (start, first), (end, second) in zip(steps, steps[1:]):
        moves.append((start, end, second - first, bank_step_db(gain, start, end)))
    wrong = [(start, end, seen, expected) for start, end, seen, expected in moves
             if abs(seen - expected) > STEP_TOLERANCE * abs(expected)]
    if not wrong:
        return

    if all(seen * expected < 0 for _, _, seen, expected in moves):
        raise TrimStepError("the mismatch falls as the code rises, so the CG and CS channels are read "
                            f"the wrong way round ({describe(steps)})")
    start, end, seen, expected = wrong[0]
    raise TrimStepError(f"from code {start} to {end} the mismatch moved {seen:+.3f} dB where the bank "
                        f"gives {expected:+.3f} dB, so a trim bit is missing or far off ({describe(steps)})")


def check_range(code, after, steps, gain, top):
    if code == 0 and after > bank_step_db(gain, 0, 1):
        raise TrimRangeError(f"the CG path is too strong even at code 0, {after:+.3f} dB is left against "
                             f"one step of {bank_step_db(gain, 0, 1):.3f} dB ({describe(steps)})")
    if code == top and -after > bank_step_db(gain, top - 1, top):
        raise TrimRangeError(f"the CG path is too weak even at code {top}, {after:+.3f} dB is left against "
                             f"one step of {bank_step_db(gain, top - 1, top):.3f} dB ({describe(steps)})")


def trim(tester, bits=BITS, gain=bank_gain):
    """Binary-search the code; returns the code and the mismatch before and after.

    Raises TrimRangeError or TrimStepError for a part that the bank cannot balance. Below
    the top code the search has read both the final code and the one above it, so the
    checks need no extra reads, and the final code is read again only when the search
    never tried it (code 0).
    """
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
    read = dict(steps)
    if steps[-1][0] != code:
        tester.set_trim(code)
    if code in read:
        after = read[code]
    else:
        after = mismatch_db(tester.read())
        steps.append((code, after))

    check_steps(steps, gain)
    check_range(code, after, steps, gain, (1 << bits) - 1)
    return TrimResult(code=code, before_db=before, after_db=after, steps=steps)
