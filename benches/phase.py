"""Leakage phase sweep: the code solved and refined from AC at RFIN at 24 leakage phases.

AC is linear, so the leakage at RFIN at any phase is its reading at 0 degrees turned by the
phase, and the canceller's output at a code does not depend on the leakage. One session
therefore serves every phase.
"""

import cmath
import math

import numpy as np

import frontend as fe
import leak
import nf
from peplex import solve
from peplex.session import Session
from peplex.tone import db

PHASES = range(0, 360, 15)
ANGLE_FREQUENCIES = (500e6, 1.1e9)
# mid-scale trim for the receiver runs, whose supply and leakage the trim code hardly moves
TRIM = 8
SHORT = 20e-9


def canceller_reader(session):
    """rfin(code, signs) -> {frequency: complex RFIN voltage} with the replica on, no leakage.

    signs, when given, sets the sign pins of a zero code, which runs the drive stages of
    those signs without enabling a cell.
    """
    def rfin(code, frequencies=(fe.F_LEAK,), signs=None):
        fe.set_params(session, dict(fe.sign_params(*code, signs), a_src=0, a_rep_ac=fe.REPLICA))
        values = {}
        for frequency in frequencies:
            session.command(f"ac lin 1 {frequency:g} {frequency:g}")
            values[frequency] = complex(*fe.read_complex(session, ["v(rfin)"])[0])
        return values
    return rfin


def supply_current(session, code):
    fe.set_params(session, dict(fe.code_params(*code), a_src=0, a_rep_ac=0))
    session.command("op")
    return -fe.read_values(session, ["i(vdd)"])[0]


def solve_phase(leakage, rfin, units_for, zeros):
    """Code and rejection at one leakage phase, as the code solve does at RFIN."""
    code, signs = solve.quadrant(lambda signs: np.array([leakage + zeros[signs]]), units_for)
    code = solve.refine(code, [leakage + rfin(code)], *units_for(signs))
    residual = leakage + rfin(code)
    return code, db(abs(leakage + zeros[(1, 1)]) / abs(residual))


def sweep(env, workdir):
    """Rejection, code and supply current at each phase, and the axis angles."""
    with Session(nf.lnta_deck(env, (0, 0)), workdir, name="phase") as session:
        read = canceller_reader(session)
        fe.set_params(session, dict(fe.code_params(0, 0), a_src=fe.LEAK, a_rep_ac=0))
        session.command(f"ac lin 1 {fe.F_LEAK:g} {fe.F_LEAK:g}")
        leakage = complex(*fe.read_complex(session, ["v(rfin)"])[0])

        frequencies = (fe.F_LEAK,) + ANGLE_FREQUENCIES
        zeros = {signs: read((0, 0), frequencies, signs) for signs in solve.SIGNS}
        known = {code: read(code, frequencies) for code in
                 [(fe.KNOWN, 0), (-fe.KNOWN, 0), (0, fe.KNOWN), (0, -fe.KNOWN)]}

        def unit(code, frequency=fe.F_LEAK):
            signs = (-1 if code[0] < 0 else 1, -1 if code[1] < 0 else 1)
            return (known[code][frequency] - zeros[signs][frequency]) / sum(code)

        def units_for(signs):
            return np.array([unit((signs[0] * fe.KNOWN, 0))]), np.array([unit((0, signs[1] * fe.KNOWN))])

        outputs = {}

        def rfin(code):
            if code not in outputs:
                outputs[code] = read(code)[fe.F_LEAK]
            return outputs[code]

        rows = []
        for phase in PHASES:
            turned = leakage * cmath.exp(1j * math.radians(phase))
            code, rejection = solve_phase(turned, rfin, units_for,
                                          {signs: value[fe.F_LEAK] for signs, value in zeros.items()})
            rows.append((phase, code, rejection))
            print(f"phase {phase:3d} deg: code ({code[0]:+3d}, {code[1]:+3d}), rejection {rejection:.1f} dB")

        # the supply of the codes with the most cells, on each pair of signs, since the
        # signs also choose the drive stages that run
        candidates = {}
        for _, code, _ in rows:
            signs = (code[0] < 0, code[1] < 0)
            if abs(code[0]) + abs(code[1]) > sum(map(abs, candidates.get(signs, (0, 0)))):
                candidates[signs] = code
        currents = {code: supply_current(session, code) for code in candidates.values()}
        angles = [math.degrees(cmath.phase(unit((0, fe.KNOWN), f) / unit((fe.KNOWN, 0), f)))
                  for f in ANGLE_FREQUENCIES]
    return rows, currents, angles


def receiver_runs(env, workdir, code, phase, leakage=False):
    """Macro power at code, or with leakage the rejection at baseband, canceller off against on.

    The leakage is at phase against the replica, and LO runs. The power is the supply's mean
    over SHORT (10 LO periods and two of the 100 MHz leakage at baseband).
    """
    fe.LEAK_PHASE = float(phase)
    params = dict(fe.code_params(*code), a_leak=fe.LEAK, a_rep=fe.REPLICA, a_rf=0.0)
    params.update(fe.trim_params(TRIM))
    with Session(fe.receiver(env, "phase: receiver at a code of the sweep", params), workdir,
                 name="phase_receiver") as session:
        if leakage:
            off_params = dict(params, **fe.code_params(0, 0, cen=0))
            _, _, off, _ = leak.run(session, off_params, window=leak.LEAK_WINDOW)
            _, _, on, _ = leak.run(session, params, window=leak.LEAK_WINDOW)
            return db(leak.size(off) / leak.size(on))
        fe.set_params(session, params)
        stop = fe.SIGNAL_SETTLE + SHORT
        time, waves = fe.transient(session, stop, ["i(vdd)"])
    inside = (time >= fe.SIGNAL_SETTLE) & (time <= stop)
    return -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * env["vdd"] * 1e3


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    rows, currents, angles = sweep(env, workdir)

    worst_phase, worst_code, worst = min(rows, key=lambda row: row[2])
    largest = max(max(abs(code[0]), abs(code[1])) for _, code, _ in rows)
    heaviest = max(currents, key=currents.get)
    heaviest_phase = next(phase for phase, code, _ in rows if code == heaviest)
    power = receiver_runs(env, workdir, heaviest, heaviest_phase)

    fe.emit("worst_rejection_db", worst)
    fe.emit("worst_phase_deg", worst_phase)
    fe.emit("worst_code_i", worst_code[0])
    fe.emit("worst_code_q", worst_code[1])
    fe.emit("largest_code", largest)
    for frequency, angle in zip(ANGLE_FREQUENCIES, angles):
        fe.emit(f"axis_angle_{frequency / 1e6:.0f}mhz_deg", angle)
    fe.emit("axis_angle_error_deg", max(abs(abs(angle) - 90) for angle in angles))
    fe.emit("heaviest_code_i", heaviest[0])
    fe.emit("heaviest_code_q", heaviest[1])
    fe.emit("power_worst_code_mw", power)
    if env["corner"] == "tt":
        # the leakage in transient at the worst phase, at the code the sweep found there
        transient = receiver_runs(env, workdir, worst_code, worst_phase, leakage=True)
        fe.emit("transient_rejection_db", transient)
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "phase")
