"""Receive: -60 dBm at LO + 25 MHz to the differential I output, canceller at its test code
and the CG-side TIAs at the code that the production trim finds."""

import frontend as fe
import nf
from peplex.session import Session
from peplex.tone import db


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    code, trim_code = nf.receive_codes(env, workdir)
    fe.emit("code_i", code[0])
    fe.emit("code_q", code[1])
    fe.emit("trim_code", trim_code)

    params = {"a_rf": fe.TONE, "a_rep": 0.0}
    params.update(fe.code_params(*code))
    params.update(fe.trim_params(trim_code))

    # operating point with LO0 held high, for the headroom figures
    with Session(fe.receiver(env, "rx operating point", params, lo=False), workdir, name="op") as session:
        session.command("op")
        fe.emit("cg_headroom_v", fe.headroom(session, fe.core_devices(env, "cgg", "dcg", "rfin")[0]))
        fe.emit("cs_headroom_v", fe.headroom(session, fe.core_devices(env, "csg", "ncas", "vss")[0]))
        fe.emit("sink_headroom_v", fe.headroom(session, "xlnta.xsink"))
        gm, gds = fe.read_values(session, [f"{fe.device('xlnta.xsink')}[gm]", f"{fe.device('xlnta.xsink')}[gds]"])
        degeneration = 180.0
        fe.emit("sink_rout_kohm", ((1 + gm * degeneration) / gds + degeneration) / 1e3)
        fe.emit("cg_gate_v", fe.read_values(session, ["v(xdut.xlnta.cgg)"])[0])
        fe.emit("cg_gate_driver_headroom_v", fe.headroom(session, "xlnta.xpcg", "p"))
        currents = fe.read_values(session, [f"{fe.device(f'{mixer}.xmix.xs{k}')}[id]"
                                            for mixer in ("xmcg", "xmcs") for k in range(4)])
        fe.emit("tia_input_dc_ua", max(abs(value) for value in currents) * 1e6)

    with Session(fe.receiver(env, "rx transient", params), workdir, name="rx") as session:
        time, waves = fe.transient(session, fe.SIGNAL_SETTLE + fe.SHORT_WINDOW, ["outip", "outin", "outqp", "outqn"])
    amplitudes = fe.tones(time, waves, fe.IQ, fe.F_IF, fe.SIGNAL_SETTLE, fe.SIGNAL_SETTLE + fe.SHORT_WINDOW)
    fe.emit("gain_db", db(abs(amplitudes[0]) / (fe.TONE / 2)))
    fe.emit("gain_q_db", db(abs(amplitudes[1]) / (fe.TONE / 2)))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "rx")
