"""Whole-receiver testbench: deck assembly, stimuli and figures for the command benches."""

import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from peplex import solve  # noqa: E402
from peplex.session import Session  # noqa: E402
from peplex.tone import tone  # noqa: E402

F_LO = 500e6
F_IF = 25e6
F_RF = F_LO + F_IF
F_LEAK = 600e6
F_LEAK_IF = F_LEAK - F_LO
# every tone of the receive and leakage runs is a multiple of 25 MHz, so 40 ns hold whole
# periods of each; the CG-noise run adds 37.5 MHz and needs 80 ns
WINDOW = 80e-9
SHORT_WINDOW = 40e-9
SETTLE = 40e-9
# for a small tone: 20 ns after the operating point the TIA outputs are within 0.005 dB
# of their value 20 ns later (cgnr's trim reads at tt). The CG-noise run keeps SETTLE,
# because in one mismatch sample its rejection still moved by 2 dB between 30 and 40 ns.
SIGNAL_SETTLE = 20e-9
# largest time step: 5, 10, 20 and 40 ps gave trim readings within 0.3% of each other
STEP = 20e-12
RS = 50.0
PAD = 200e-15


def open_circuit(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes `dbm` available."""
    return 2 * math.sqrt(2 * RS * 10 ** ((dbm - 30) / 10))


TONE = open_circuit(-60)        # 0.632 mV; the available source voltage is half of it
LEAK = open_circuit(-20)        # 63.2 mV
REPLICA = open_circuit(-10)     # 0.2 V at the unterminated REPLICA pin
LEAK_PHASE = 0.0                # leakage in phase with the replica
# code of the known-code runs of a solve
KNOWN = 16

CODE_PINS = ["cis", "ci4", "ci3", "ci2", "ci1", "ci0", "cqs", "cq4", "cq3", "cq2", "cq1", "cq0"]
TRIM_PINS = ["trim3", "trim2", "trim1", "trim0"]
OUTPUTS = ["outip", "outin", "outqp", "outqn", "tcgp", "tcgn", "tcsp", "tcsn"]


class BenchError(RuntimeError):
    pass


def environment():
    """Corner settings and paths that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run this bench through signoff; missing " + ", ".join(missing))
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_names(text):
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def upper_levels(netlist_path, files):
    """The given circuit files, less every subcircuit that signoff's netlist already holds."""
    provided = subckt_names(Path(netlist_path).read_text())
    kept = []
    for name in files:
        text = (ROOT / "circuits" / name).read_text()
        skipping = False
        for line in text.splitlines():
            match = SUBCKT.match(line)
            if match:
                skipping = match.group(1).lower() in provided
            if not skipping:
                kept.append(line)
            if ENDS.match(line):
                skipping = False
    return "\n".join(kept) + "\n"


def header(env, title, files=None):
    """Title, corner, signoff's cells and every other subcircuit of circuits/."""
    if files is None:
        files = sorted(path.name for path in (ROOT / "circuits").glob("*.spice"))
    return "\n".join([title,
                      f".include {env['header']}",
                      f".include {env['netlist']}",
                      upper_levels(env["netlist"], files)])


def code_params(code_i, code_q, cen=1):
    levels = solve.pins(code_i, code_q)
    params = {f"p_{pin}": levels[pin] for pin in CODE_PINS}
    params["p_cen"] = cen
    return params


def trim_params(code):
    return {f"p_{pin}": (code >> (3 - k)) & 1 for k, pin in enumerate(TRIM_PINS)}


def receiver(env, title, params, lo=True, extra=""):
    """The whole macro with its board-side stimuli and pin loads.

    RF (tone plus leakage), replica and the four LO phases come through 50 ohm; the
    tone, leakage and replica amplitudes and every code pin are parameters, so that a
    session can change them with alterparam and reset.
    """
    values = {"a_rf": 0.0, "a_leak": 0.0, "a_rep": 0.0, "p_cen": 0}
    values.update({f"p_{pin}": 0 for pin in CODE_PINS + TRIM_PINS})
    values.update(params)
    lines = [header(env, title)]
    lines.append(".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    lines += [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        # antenna: tone and leakage in one 50 ohm source, DC-blocked on the board
        f"vrf rfs1 0 dc 0 ac {{a_rf}} sin(0 {{a_rf}} {F_RF:g} 0 0 0)",
        f"vleak rfs2 rfs1 dc 0 ac {{a_leak}} {LEAK_PHASE:g} sin(0 {{a_leak}} {F_LEAK:g} 0 0 {LEAK_PHASE:g})",
        "rsrc rfs2 rfb 50",
        "cboard rfb rfin 1n",
        f"cpad rfin vss {PAD:g}",
        f"vrep reps 0 dc 0 ac {{a_rep}} sin(0 {{a_rep}} {F_LEAK:g} 0 0 0)",
        "rrep reps replica 50",
    ]
    period = 1 / F_LO
    edge = 50e-12
    for phase in range(4):
        if lo and phase == 0:
            # LO0 starts high, so that the operating point has one switch of each mixer on
            # and the RF nodes at the baseband common mode, as in the running steady state
            lines.append(f"vlo0 los0 0 pulse({{vdd}} 0 {period / 4 - edge / 2:.4g} {edge:.4g} {edge:.4g} "
                         f"{3 * period / 4 - edge:.4g} {period:.4g})")
        elif lo:
            lines.append(f"vlo{phase} los{phase} 0 pulse(0 {{vdd}} {phase * period / 4 - edge / 2:.4g} "
                         f"{edge:.4g} {edge:.4g} {period / 4 - edge:.4g} {period:.4g})")
        else:
            lines.append(f"vlo{phase} los{phase} 0 {{vdd*{1 if phase == 0 else 0}}}")
        lines.append(f"rlo{phase} los{phase} lo{phase} 50")
    for pin in ["cen"] + CODE_PINS + TRIM_PINS:
        lines.append(f"v{pin} {pin} 0 {{vdd*p_{pin}}}")
    for pin in OUTPUTS:
        lines.append(f"cl{pin} {pin} 0 1p")
    lines.append("xdut vdd vss rfin replica lo0 lo1 lo2 lo3 cen " + " ".join(CODE_PINS) + " "
                 + " ".join(TRIM_PINS) + " " + " ".join(OUTPUTS) + " peplex")
    lines.append(extra)
    # no KLU here: at ff it gave a transient with half the RF signal at RFIN once the
    # canceller was on, where the default solver agrees with the canceller-off run
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wire_loads(nodes):
    """The estimated wire loads of circuits/peplex.spice on these nodes, as bench lines."""
    lines = []
    for line in (ROOT / "circuits" / "peplex.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[1] in nodes:
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if {line.split()[1] for line in lines} != set(nodes):
        raise BenchError(f"circuits/peplex.spice has no wire load on some of {', '.join(nodes)}")
    return lines


def set_params(session, params):
    session.command("\n".join(f"alterparam {k}={v}" for k, v in params.items()) + "\nreset")


def transient(session, stop, nodes, step=STEP):
    """One transient from the operating point; returns time and the named node voltages."""
    vectors = [node if node.startswith(("i(", "@")) else f"v({node})" for node in nodes]
    # a little past the window, so that its last point is inside the data
    session.command("save " + " ".join(vectors) + f"\ntran {step:g} {stop + 20 * step:g} 0 {step:g}")
    time, waves, _ = session.waveforms(vectors)
    return time, {node: waves[vector] for node, vector in zip(nodes, vectors)}


def differential(waves, positive, negative):
    return waves[positive] - waves[negative]


def tones(time, waves, pairs, frequency, start=SETTLE, stop=SETTLE + SHORT_WINDOW):
    """Complex amplitude at `frequency` of each differential pair."""
    return np.array([tone(time, differential(waves, p, n), frequency, start, stop) for p, n in pairs])


IQ = [("outip", "outin"), ("outqp", "outqn")]


def emit(name, value, unit=""):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def emit_cpu():
    """CPU minutes of this bench run, its simulators included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    emit("cpu_minutes", seconds / 60)


def null_code(rfin, refine=False):
    """Code that nulls the leakage, from AC readings rfin(code_i, code_q, signs) at RFIN.

    Returns the code and the leakage at RFIN before and after. Each sign of an axis has its
    own bank and drive, so the zero and the axis response of every sign are read, and the
    pair of banks whose solution keeps their signs is taken. signs, when given, sets the sign
    pins of a zero code. With refine, the residual at the solved code is solved once more
    with the same axis responses, as the leak bench does at baseband.
    """
    return null_codes(rfin, refine=refine)[0]


def null_codes(rfin, leakage=0j, phases=(0,), refine=False):
    """null_code for the leakage turned to each of phases (degrees) against the replica.

    AC is linear, so the reading at a code with the leakage turned is taken as the reading
    with the leakage in phase plus leakage (its part at RFIN at code zero, replica off)
    times the turn less one, and one set of zero and axis readings serves every phase. That
    holds the leakage's part at RFIN fixed, where the cells that a code enables load RFIN and
    move it by 1 to 2.3% at tt, so a turned phase's residual is known to a few percent of
    the leakage.
    """
    zeros = {signs: rfin(0, 0, signs) for signs in solve.SIGNS}
    unit_i = {sign: (rfin(sign * KNOWN, 0) - zeros[(sign, 1)]) / (sign * KNOWN) for sign in (1, -1)}
    unit_q = {sign: (rfin(0, sign * KNOWN) - zeros[(1, sign)]) / (sign * KNOWN) for sign in (1, -1)}

    def units_for(signs):
        return np.array([unit_i[signs[0]]]), np.array([unit_q[signs[1]]])

    if leakage == 0 and any(phase % 360 for phase in phases):
        raise BenchError("turning the leakage needs its reading with the canceller off")
    found = {}
    for phase in phases:
        turn = leakage * (np.exp(1j * math.radians(phase)) - 1)
        code, signs = solve.quadrant(lambda signs: np.array([zeros[signs] + turn]), units_for)
        if refine:
            code = solve.refine(code, [rfin(*code) + turn], *units_for(signs))
        found[phase] = (code, abs(zeros[(1, 1)] + turn), abs(rfin(*code) + turn))
    return found


def sign_params(code_i, code_q, signs=None):
    """Code pins, with the sign pins of a zero code set by signs."""
    params = code_params(code_i, code_q)
    if signs is not None:
        params.update({"p_cis": int(signs[0] < 0), "p_cqs": int(signs[1] < 0)})
    return params


def ac_code(env, workdir, title="code solve from AC at RFIN", refine=False):
    """Leakage-test code from the canceller's small-signal responses at RFIN, 600 MHz."""
    deck = receiver(env, title, {"a_leak": LEAK, "a_rep": REPLICA, "p_cen": 1}, lo=False)
    with Session(deck, workdir, name="acsolve") as session:
        def rfin(code_i, code_q, signs=None):
            set_params(session, sign_params(code_i, code_q, signs))
            session.command(f"ac lin 1 {F_LEAK:g} {F_LEAK:g}")
            out = session.command("print v(rfin)")
            match = re.search(r"v\(rfin\)\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", out)
            if not match:
                raise BenchError(f"no AC value of v(rfin) in '{out.strip()[:200]}'")
            return complex(float(match.group(1)), float(match.group(2)))
        return null_code(rfin, refine)


def test_code(env, workdir):
    """The leakage-test code at this corner, printed as code_i and code_q."""
    code, _, _ = ac_code(env, workdir)
    emit("code_i", code[0])
    emit("code_q", code[1])
    return code


def device(path, kind="n"):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    return f"@m.xdut.{path}.m{model}"


def core_instances(env):
    """{path: nets} of the LNTA core's devices, as drawn or as in the schematic.

    The extraction names its devices by number, splits a transistor into its fingers and
    may swap drain and source, so the benches find them by their nets: a transistor's gate
    and then its other two nets in order of name, a resistor's two ends in order of name.
    """
    found = {}
    inside = False
    for line in Path(env["netlist"]).read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lnta_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0].startswith("x"):
            # an extraction with resistance names each piece of a net NET__...
            terminals = [word.split("__")[0] for word in words[1:5]]
            if "fet" in words[5]:
                nets = (terminals[1], *sorted((terminals[0], terminals[2])))
            else:
                nets = tuple(sorted(terminals[:2]))
            found[f"xlnta.xcore.{words[0]}"] = nets
    return found


def core_devices(env, *nets):
    paths = [path for path, terminals in core_instances(env).items() if terminals == nets]
    if not paths:
        raise BenchError(f"no device of the LNTA core on {', '.join(nets)}")
    return paths


def read_values(session, expressions):
    """Print expressions at the current plot and return their values in order."""
    values = []
    for expression in expressions:
        out = session.command(f"print {expression}")
        match = re.search(r"=\s*([-+0-9.eE]+)", out)
        if not match:
            raise BenchError(f"ngspice printed no value for {expression}: '{out.strip()[:200]}'")
        values.append(float(match.group(1)))
    return values


def read_complex(session, expressions):
    """Complex values of expressions at the current (AC) plot, as (real, imaginary) pairs."""
    values = []
    for expression in expressions:
        out = session.command(f"print {expression}")
        match = re.search(r"=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", out)
        if not match:
            raise BenchError(f"ngspice printed no complex value for {expression}: '{out.strip()[:200]}'")
        values.append((float(match.group(1)), float(match.group(2))))
    return values


def headroom(session, path, kind="n"):
    """V_DS - V_DSsat of one device at the present operating point."""
    vds, vdsat = read_values(session, [f"{device(path, kind)}[vds]", f"{device(path, kind)}[vdsat]"])
    return abs(vds) - abs(vdsat)


def cell_deck(env, deck):
    """A plain bench deck of the project, run under this corner's header and netlist."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return header(env, lines[0]) + "\n".join(body) + "\n"


def run(main, name):
    """Run a bench's main; any failure exits non-zero with the bench's name and the cause."""
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
