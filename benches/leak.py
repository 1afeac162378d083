"""Leakage: canceller code from measured axis responses at baseband, then the duplex run.

Runs, all in one ngspice session: leakage alone with the canceller off, I axis at a
known code, Q axis at a known code, the solved code, and the refined code with the
-60 dBm tone added.  The leakage lands at 100 MHz on the I and Q outputs.  The two
known codes take the signs that a small-signal solve at RFIN predicts, because each sign
of an axis has its own bank and drive.  The CG-side TIAs run at the code that the
production trim finds from AC at this corner.
"""

import numpy as np

import frontend as fe
import nf
from peplex import solve, spice
from peplex.session import Session
from peplex.tone import db

KNOWN = fe.KNOWN
# 20 ns from the operating point gave the same solved and refined codes as 40 ns at tt, and
# a first rejection of 30.51 against 30.55 dB
SETTLE = fe.SIGNAL_SETTLE
# the runs without the 25 MHz tone read the 100 MHz leakage over two of its periods
LEAK_WINDOW = 20e-9
NODES = ["outip", "outin", "outqp", "outqn", "i(vdd)"]
# second-stage NMOS of one side of the CS-I TIA
OUTPUT_STAGE = "@m.xdut.xtcsi.xota.xcore.xmno1.msky130_fd_pr__nfet_01v8[id]"


def run(session, params, extra=(), window=fe.SHORT_WINDOW):
    """One transient read over `window`: 40 ns hold whole periods of the 100 MHz leakage and
    the 25 MHz tone, 20 ns two periods of the leakage alone."""
    fe.set_params(session, params)
    stop = SETTLE + window
    time, waves = fe.transient(session, stop, NODES + list(extra))
    leakage = fe.tones(time, waves, fe.IQ, fe.F_LEAK_IF, SETTLE, stop)
    inside = (time >= SETTLE) & (time <= stop)
    supply = -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return time, waves, leakage, supply


def size(response):
    return float(np.sqrt(np.sum(np.abs(response) ** 2)))


def cancel_in_transient(env, workdir, name="leak"):
    """Code solve, refinement and the duplex run at fe.LEAK_PHASE; returns the figures."""
    guess, trim_code = nf.receive_codes(env, workdir)
    known_i = -KNOWN if guess[0] < 0 else KNOWN
    known_q = -KNOWN if guess[1] < 0 else KNOWN
    base = {"a_leak": fe.LEAK, "a_rep": fe.REPLICA, "a_rf": 0.0}
    base.update(fe.trim_params(trim_code))
    deck = fe.receiver(env, "leak code solve and duplex run", dict(base, **fe.code_params(0, 0, cen=0)))
    with Session(deck, workdir, name=name) as session:
        time, waves, off, supply_off = run(session, dict(base, **fe.code_params(0, 0, cen=0)),
                                           extra=[OUTPUT_STAGE], window=LEAK_WINDOW)
        # the transient starts from the operating point, so its first point is the bias
        stage = np.abs(waves[OUTPUT_STAGE][time >= SETTLE]) / abs(waves[OUTPUT_STAGE][0])
        _, _, with_i, _ = run(session, dict(base, **fe.code_params(known_i, 0)), window=LEAK_WINDOW)
        _, _, with_q, _ = run(session, dict(base, **fe.code_params(0, known_q)), window=LEAK_WINDOW)
        units = solve.axis_responses(off, with_i, with_q, known_i, known_q)
        first = solve.solve(off, *units)
        _, _, residual, _ = run(session, dict(base, **fe.code_params(*first)), window=LEAK_WINDOW)
        final = solve.refine(first, residual, *units)
        time, waves, leakage, supply = run(session, dict(base, a_rf=fe.TONE, **fe.code_params(*final)))
        received = fe.tones(time, waves, fe.IQ, fe.F_IF, SETTLE, SETTLE + fe.SHORT_WINDOW)
    return {"trim_code": trim_code, "stage": stage, "first": first, "final": final,
            "first_rejection_db": db(size(off) / size(residual)),
            "rejection_db": db(size(off) / size(leakage)),
            "axis_angle_deg": abs(np.degrees(np.angle(units[1][0] / units[0][0]))),
            "duplex_gain_db": db(abs(received[0]) / (fe.TONE / 2)),
            "supply": supply, "supply_off": supply_off}


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    result = cancel_in_transient(env, workdir)
    fe.emit("trim_code", result["trim_code"])

    # one cell of each bank over a replica cycle, at this corner
    margins = spice.figures(spice.run(fe.cell_deck(env, "cell1.sp"), workdir, name="cell1"))
    for name in ("p_margin_v", "n_margin_v", "stage_margin_v"):
        if name not in margins:
            raise fe.BenchError(f"the one-cell deck printed no {name}")
        fe.emit(f"cell_{name}", margins[name])

    fe.emit("cs_tia_stage_peak", result["stage"].max())
    fe.emit("cs_tia_stage_least", result["stage"].min())
    fe.emit("first_code_i", result["first"][0])
    fe.emit("first_code_q", result["first"][1])
    fe.emit("first_rejection_db", result["first_rejection_db"])
    fe.emit("code_i", result["final"][0])
    fe.emit("code_q", result["final"][1])
    fe.emit("axis_angle_deg", result["axis_angle_deg"])
    fe.emit("rejection_db", result["rejection_db"])
    fe.emit("duplex_gain_db", result["duplex_gain_db"])
    fe.emit("power_mw", result["supply"] * env["vdd"] * 1e3)
    fe.emit("canceller_current_ma", (result["supply"] - result["supply_off"]) * 1e3)
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "leak")
