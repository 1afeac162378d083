"""The drawn core extracted with resistance against its schematic: CS current and signal paths."""

import frontend as fe
import nf
from peplex.session import Session
from peplex.tone import db

NFET = "msky130_fd_pr__nfet_01v8"


def measure(env, workdir, name):
    """CS finger currents (A), and the CG and CS signal currents into the mixers at f_RF per
    volt at the source."""
    with Session(nf.lnta_deck(env, (0, 0)), workdir, name=name) as session:
        session.command("op")
        fingers = fe.read_values(session, [f"@m.{path}.{NFET}[id]" for path in fe.core_devices(env, "csg", "ncas", "vss")])
        session.command(f"ac lin 1 {fe.F_RF:g} {fe.F_RF:g}")
        cg, cs = (abs(complex(*value)) for value in fe.read_complex(session, ["i(vmmgip)", "i(vmmsip)"]))
    return fingers, cg, cs


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    drawn = measure(env, workdir, "drawn")
    schematic = measure(dict(env, netlist=str(fe.ROOT / "circuits" / "lnta_core.spice")), workdir, "schematic")
    current, reference = sum(drawn[0]), sum(schematic[0])
    if len(drawn[0]) < 2:
        raise fe.BenchError("the drawn core has fewer than two CS fingers")

    fe.emit("cs_current_ma", current * 1e3)
    fe.emit("cs_current_schematic_ma", reference * 1e3)
    fe.emit("cs_current_error_pct", abs(current / reference - 1) * 100)
    # every finger sees the same device resistance, so only the wiring spreads their currents
    fe.emit("cs_finger_spread_pct", (max(drawn[0]) - min(drawn[0])) / (current / len(drawn[0])) * 100)
    fe.emit("cs_path_db", db(drawn[2] / schematic[2]))
    fe.emit("cs_path_error_db", abs(db(drawn[2] / schematic[2])))
    fe.emit("cg_path_error_db", abs(db(drawn[1] / schematic[1])))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "rcheck")
