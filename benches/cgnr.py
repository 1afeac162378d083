"""CG-device noise rejection after the production trim, on transistors in transient.

A current tone across the CG device (drain to source, where its channel noise flows)
and an equal current tone into RFIN run together at separate IFs; the rejection is
the ratio of their I-output amplitudes.  The trim and the measurement run as in
receive, with the canceller on at its leakage-test code and the replica idle, as the
tester procedure does.
"""

import frontend as fe
import nf
from peplex.session import Session
from peplex.spicetester import SpiceTester
from peplex.tone import db
from peplex.trim import trim

TEST_TONE = fe.open_circuit(-40)
CURRENT = 10e-6
IF_CG = 25e6
IF_INPUT = 37.5e6
# 40 ps of largest step gave the same trim code and rejection within 0.07 dB of 20 ps at tt,
# for 13% less CPU time
STEP = 40e-12


def rejection(session, code):
    fe.set_params(session, dict(fe.trim_params(code), a_rf=0.0, a_cg=CURRENT, a_in=CURRENT))
    time, waves = fe.transient(session, fe.SETTLE + fe.WINDOW, ["outip", "outin"], step=STEP)
    window = (fe.SETTLE, fe.SETTLE + fe.WINDOW)
    from_cg, from_input = (abs(fe.tones(time, waves, fe.IQ[:1], f, *window)[0]) for f in (IF_CG, IF_INPUT))
    return db(from_input / from_cg)


def deck(env, code):
    """The receiver with the test tone on and the canceller at its test code, as on the tester."""
    # current tones: across the CG device and into RFIN
    extra = "\n".join([
        f"icg xdut.xlnta.dcg rfin dc 0 sin(0 {{a_cg}} {fe.F_LO + IF_CG:g} 0 0 0)",
        f"iin 0 rfin dc 0 sin(0 {{a_in}} {fe.F_LO + IF_INPUT:g} 0 0 0)",
        ".param a_cg=0 a_in=0",
    ])
    params = dict(fe.code_params(*code), a_rf=TEST_TONE)
    return fe.receiver(env, "cgnr trim and rejection", params, extra=extra)


def canceller_code(env, workdir):
    """Leakage-test code at this corner, from AC at RFIN with one refinement."""
    with Session(nf.lnta_deck(env, (0, 0)), workdir, name="code_lnta") as session:
        code, _ = nf.cancel(session, emit=False)
    return code


def simulated_tester(session):
    return SpiceTester(session, [f"p_{pin}" for pin in fe.TRIM_PINS], fe.F_IF, fe.SIGNAL_SETTLE, fe.SHORT_WINDOW,
                       ("tcgp", "tcgn"), ("tcsp", "tcsn"), STEP)


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    code = canceller_code(env, workdir)
    fe.emit("code_i", code[0])
    fe.emit("code_q", code[1])
    with Session(deck(env, code), workdir, name="cgnr") as session:
        result = trim(simulated_tester(session))
        fe.emit("trim_code", result.code)
        fe.emit("mismatch_before_db", result.before_db)
        fe.emit("mismatch_after_db", result.after_db)
        fe.emit("rejection_db", rejection(session, result.code))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "cgnr")
