"""DSB noise figure: .noise of the LNTA with the canceller at its test code, and of the
TIAs with the combiner, folded over the 4-phase mixer's harmonics.

ngspice has no periodic noise analysis, so this is an estimate.  The LNTA runs with
each mixer holding LO0 on and its baseband pins on measuring sources at the corner's
common mode; the CG and CS currents are combined with the TIAs' transimpedances at the
trim code.  Each TIA input sees 4 (R_switch + |Z_LNTA|), both measured at f_RF, as a
noiseless resistor, and only the TIAs', combiner's and bias block's noise is counted there.
The canceller's code is solved in the LNTA deck from AC at RFIN, with one refinement. At
27 and 85 C it is also solved for the leakage at 90, 180 and 270 degrees to the replica, and
the noise figure is taken at each of those codes with the trim and the TIAs' noise of the
test code.
"""

import re

import frontend as fe
from peplex import model, solve
from peplex.session import Session
from peplex.shares import grouped, largest, mixer_source, rf_shares
from peplex.tone import db
from peplex.trim import Tester, trim

HARMONICS = (1, 3, 5, 7)
SUFFIXES = (".id", ".1overf", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
            ".rd", ".rg", ".rs", "_1overf", "_thermal")
BASEBAND_BLOCKS = ("xtcgi.", "xtcgq.", "xtcsi.", "xtcsq.", "xcomb.", "xbias.")
TIAS = ("xtcgi", "xtcgq", "xtcsi", "xtcsq")
LISTED = 5
# the band's top LO, run at these temperatures with the 500 MHz trim code
BAND_TOP = 1.0e9
BAND_TEMPERATURES = (27.0, 85.0)
# leakage phases against the replica, run at these temperatures with the test code's trim
LEAK_PHASES = (90, 180, 270)
PHASE_TEMPERATURES = (27.0, 85.0)


def totals(names):
    return [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"
            and not name.endswith(SUFFIXES)]


# the LNTA core's devices by their nets, which also names the extraction's fingers
CORE_ROLES = {("cgg", "dcg", "rfin"): "xcg", ("csg", "ncas", "vss"): "xcs", ("casg", "dcs", "ncas"): "xcas",
              ("csrep", "csrepd", "vss"): "xcsr", ("dcg", "vdd"): "xrcg*", ("dcs", "vdd"): "xrcs*"}


def core_names(env):
    names = {}
    for path, nets in fe.core_instances(env).items():
        role = CORE_ROLES.get(nets)
        names[path] = f"xlnta.xcore.{role}" if role else path
    return names


def spot_noise(session, output, source, frequency, wanted=None):
    """Total and per-device output noise power densities at one frequency.

    wanted, when given, names the only contributions read.
    """
    session.command(f"noise {output} {source} lin 1 {frequency:g} {frequency:g} 1")
    if wanted is None:
        names = re.findall(r"^\s+(onoise\S*)\s*:", session.command("display"), re.MULTILINE)
        wanted = totals(names)
    if not wanted:
        raise fe.BenchError(f"no noise contributions listed at {frequency:g} Hz")
    _, values, _ = session.waveforms(["onoise_spectrum"] + wanted, name="noise", rows=1)
    parts = {name: float(values[name][0]) ** 2 for name in wanted}
    return float(values["onoise_spectrum"][0]) ** 2, parts


def report(title, fundamental, folded=None):
    """The largest contributors; without folded shares, at the fundamental alone."""
    if folded is None:
        print(f"{title}: share of the antenna's noise at the fundamental")
        for key in largest(fundamental, LISTED):
            print(f"  {key:40s} {fundamental[key]:7.3f}")
        return
    print(f"{title}: share of the antenna's noise at the fundamental, then over the harmonics")
    for key in largest(folded, LISTED):
        print(f"  {key:40s} {fundamental.get(key, 0.0):7.3f} {folded[key]:7.3f}")


# LNTA, canceller and mixers with the baseband held

def lnta_deck(env, code):
    lines = [fe.header(env, "nf: LNTA and canceller noise at RF"),
             ".param " + " ".join(f"{k}={v}" for k, v in fe.code_params(*code).items()),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ibn_l ibn_c ibp_c ibp_t0 ibp_t1 ibp_t2 ibp_t3 vcm bias"]
    # receiving diodes for the TIA bias lines, which no block of this deck uses
    for k in range(4):
        lines.append(f"xload{k} ibp_t{k} ibp_t{k} vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 "
                     "ad=4.06 as=4.06 pd=28.6 ps=28.6")
    # tones for the model's power sweeps, off for the noise
    lines += [".param a_src=1 a_zcg=0 a_zcs=0 a_tone=0 a_rep=0 a_rep_ac=0 f_tone=600e6",
              "vrf rfs 0 dc 0 ac {a_src} sin(0 {a_tone} {f_tone} 0 0 0)",
              "rsrc rfs rfb 50",
              "cboard rfb rfin 1n",
              f"cpad rfin 0 {fe.PAD:g}",
              "vrep reps 0 dc 0 ac {a_rep_ac} sin(0 {a_rep} {f_tone} 0 0 0)",
              "rrep reps replica 50",
              "xlnta rfin outcg outcs ibn_l vdd 0 lnta",
              "xcanc replica rfc cen " + " ".join(fe.CODE_PINS) + " ibp_c ibn_c vdd 0 canceller",
              "vmc rfc rfin 0",
              "vcen cen 0 {vdd*p_cen}"]
    lines += [f"v{pin} {pin} 0 {{vdd*p_{pin}}}" for pin in fe.CODE_PINS]
    lines += ["vlo0 lo0 0 {vdd}", "vlo1 lo1 0 0", "vlo2 lo2 0 0", "vlo3 lo3 0 0",
              "xmcg outcg lo0 lo1 lo2 lo3 mgip mgin mgqp mgqn vdd 0 mixer_cg",
              "xmcs outcs lo0 lo1 lo2 lo3 msip msin msqp msqn vdd 0 mixer_cs",
              "ebb bb 0 vcm 0 1",
              "izcg 0 outcg dc 0 ac {a_zcg}",
              "izcs 0 outcs dc 0 ac {a_zcs}"]
    lines += fe.wire_loads(["rfin", "outcg", "outcs"])
    for mixer in ("mg", "ms"):
        for pin in ("ip", "in", "qp", "qn"):
            lines.append(f"vm{mixer}{pin} {mixer}{pin} bb 0")
    # combination: Z_cg i_cg - Z_cs i_cs, in volts at the I output
    lines += [".param g_cg=1 g_cs=1",
              "hcg ncg 0 vmmgip {g_cg}",
              "hcs comb ncg vmmsip {-g_cs}",
              ".end"]
    return "\n".join(lines) + "\n"


def rfin_reader(session):
    def rfin(code_i, code_q, signs=None):
        fe.set_params(session, fe.sign_params(code_i, code_q, signs))
        session.command(f"ac lin 1 {fe.F_LEAK:g} {fe.F_LEAK:g}")
        return complex(*fe.read_complex(session, ["v(rfin)"])[0])
    return rfin


def cancel(session, emit=True, phases=()):
    """Leakage-test code from AC at RFIN with one refinement, and the leakage left at RFIN.

    With phases, also the code for the leakage turned to each of them against the replica,
    as {phase: (code, rejection in dB)}.
    """
    rfin = rfin_reader(session)
    leakage = 0j
    if phases:
        fe.set_params(session, {"a_src": fe.LEAK, "a_rep_ac": 0})
        leakage = rfin(0, 0)
    fe.set_params(session, {"a_src": fe.LEAK, "a_rep_ac": fe.REPLICA})
    found = fe.null_codes(rfin, leakage, (0,) + tuple(phases), refine=True)
    code, base, residual = found[0]
    fe.set_params(session, dict(fe.code_params(*code), a_src=1, a_rep_ac=0))
    if emit:
        fe.emit("code_i", code[0])
        fe.emit("code_q", code[1])
        fe.emit("ac_rejection_db", db(base / residual))
    if phases:
        return code, residual, {phase: (found[phase][0], db(found[phase][1] / found[phase][2])) for phase in phases}
    return code, residual


# the TIAs and the combiner, each input behind what the mixer shows it

class AcTester(Tester):
    """The production trim's readings, from AC currents of the LNTA's own sizes."""

    def __init__(self, session):
        self.session = session

    def set_trim(self, code):
        fe.set_params(self.session, fe.trim_params(code))

    def read(self):
        self.session.command(f"ac lin 1 {fe.F_IF:g} {fe.F_IF:g}")
        cg, cs = fe.read_complex(self.session, ["v(tcgp)-v(tcgn)", "v(tcsp)-v(tcsn)"])
        return complex(*cg), complex(*cs)


def tia_deck(env, sources):
    lines = [fe.header(env, "nf: TIA and combiner noise at 25 MHz"),
             ".param a_cg=0 a_cs=0 " + " ".join(f"{k}={v}" for k, v in fe.trim_params(0).items()),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ibn_l ibn_c ibp_c ibp_t0 ibp_t1 ibp_t2 ibp_t3 vcm bias",
             # receiving diodes for the LNTA and canceller lines only
             "xnl ibn_l ibn_l 0 0 sky130_fd_pr__nfet_01v8 w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.2 ps=9.2",
             "xnc ibn_c ibn_c 0 0 sky130_fd_pr__nfet_01v8 w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.2 ps=9.2",
             "xpc ibp_c ibp_c vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.5 ad=9 as=9 pd=62.6 ps=62.6"]
    lines += [f"v{pin} {pin} 0 {{vdd*p_{pin}}}" for pin in fe.TRIM_PINS]
    for path in ("cg", "cs"):
        for quadrature in ("", "q"):
            for side in ("p", "n"):
                node = f"{path}{quadrature}{side}"
                lines.append(f"rs{node} {node} {node}b {sources[path]:.6g} noisy=0")
                lines.append(f"cs{node} {node}b 0 1u")
                lines.append(f"cw{node} {node} 0 30f")
        sign = {"p": "", "n": "-"}
        lines += [f"i{path}{side} 0 {path}{side} dc 0 ac {{{sign[side]}0.5*a_{path}}}" for side in ("p", "n")]
    lines += ["xtcgi cgp cgn tcgp tcgn trim3 trim2 trim1 trim0 vcm ibp_t0 vdd 0 tia_cg",
              "xtcgq cgqp cgqn cgqop cgqon trim3 trim2 trim1 trim0 vcm ibp_t1 vdd 0 tia_cg",
              "xtcsi csp csn tcsp tcsn vcm ibp_t2 vdd 0 tia_cs",
              "xtcsq csqp csqn csqop csqon vcm ibp_t3 vdd 0 tia_cs",
              "xcomb tcgp tcgn cgqop cgqon tcsp tcsn csqop csqon outip outin outqp outqn 0 combiner"]
    for pin in ("outip", "outin", "outqp", "outqn", "tcgp", "tcgn", "tcsp", "tcsn"):
        lines.append(f"cl{pin} {pin} 0 1p")
    for pin in ("tcgp", "tcgn", "cgqop", "cgqon", "tcsp", "tcsn", "csqop", "csqon"):
        lines.append(f"cw{pin} {pin} 0 30f")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def search_trim(session, currents):
    """The production trim's search on AC readings of the TIA deck, fed the LNTA's signal currents."""
    fe.set_params(session, {"a_cg": currents["cg"], "a_cs": currents["cs"]})
    return trim(AcTester(session)).code


def lnta_currents(session):
    """Signal currents into the CG and CS mixers at f_RF, and the sources their TIAs see."""
    session.command(f"ac lin 1 {fe.F_RF:g} {fe.F_RF:g}")
    cg, cs = (abs(complex(*values)) for values in fe.read_complex(session, ["i(vmmgip)", "i(vmmsip)"]))
    return {"cg": cg, "cs": cs}, mixer_sources(mixer_readings(session))


def receive_codes(env, workdir):
    """Canceller test code (AC at RFIN, refined) and the trim code that the production trim finds."""
    with Session(lnta_deck(env, (0, 0)), workdir, name="codes_lnta") as session:
        code, _ = cancel(session, emit=False)
        currents, sources = lnta_currents(session)
    with Session(tia_deck(env, sources), workdir, name="codes_tia") as session:
        trim_code = search_trim(session, currents)
    return code, trim_code


def baseband(env, workdir, sources, currents, code=None):
    """Trim code, transimpedances, noise, tail currents and input impedances of the TIAs.

    Without a code the trim is searched on the LNTA's signal currents.
    """
    with Session(tia_deck(env, sources), workdir, name="nf_tia") as session:
        if code is None:
            code = search_trim(session, currents)
        fe.set_params(session, fe.trim_params(code))

        # transimpedances to the I output and input impedances, per unit of differential
        # current; the source resistors are taken off the input's
        gains, inputs = {}, {}
        for path in ("cg", "cs"):
            fe.set_params(session, {"a_cg": int(path == "cg"), "a_cs": int(path == "cs")})
            session.command(f"ac lin 1 {fe.F_IF:g} {fe.F_IF:g}")
            out, held = (complex(*value) for value in
                         fe.read_complex(session, ["v(outip)-v(outin)", f"v({path}p)-v({path}n)"]))
            gains[path] = abs(out)
            inputs[path] = 1 / (1 / held - 1 / (2 * sources[path]))

        session.command("op")
        tails = fe.read_values(session, [f"@m.{tia}.xota.xcore.xmpt.msky130_fd_pr__pfet_01v8[id]" for tia in TIAS])
        _, parts = spot_noise(session, "v(outip,outin)", "icgp", fe.F_IF)
    own = {name: value for name, value in parts.items() if any(block in name for block in BASEBAND_BLOCKS)}
    if not any(".xtcgi." in name for name in own):
        raise fe.BenchError("no noise listed for the CG TIA")
    return code, gains, own, dict(zip(TIAS, tails)), inputs


def mixer_readings(session):
    """v(RF node), v(drain) and switch current for a unit AC current into each mixer's RF node."""
    readings = {}
    for path, mixer in (("cg", "mg"), ("cs", "ms")):
        fe.set_params(session, {"a_src": 0, "a_zcg": int(path == "cg"), "a_zcs": int(path == "cs")})
        session.command(f"ac lin 1 {fe.F_RF:g} {fe.F_RF:g}")
        readings[path] = tuple(complex(*value) for value in fe.read_complex(
            session, [f"v(out{path})", f"v(xlnta.d{path})", f"i(vm{mixer}ip)"]))
    fe.set_params(session, {"a_src": 1, "a_zcg": 0, "a_zcs": 0})
    return readings


def mixer_sources(readings):
    """4 (R_switch + |Z_LNTA|) for each path at f_RF."""
    sources = {}
    for path, (voltage, _, current) in readings.items():
        sources[path] = mixer_source(voltage, current)
        print(f"{path} mixer: switch {abs(voltage / current):.1f} ohm, "
              f"LNTA side {abs(voltage / (1 - current)):.1f} ohm at f_RF")
    return sources


def rf_noise(session, gains, listed=HARMONICS):
    """Noise at the combined output at each band that folds onto baseband.

    Each device's part is read at the harmonics listed; elsewhere only the antenna's.
    """
    densities = {}
    parts = {}
    fe.set_params(session, {"g_cg": f"{gains['cg']:.6g}", "g_cs": f"{gains['cs']:.6g}"})
    session.command("op")
    for n in HARMONICS:
        for side in (-1, 1):
            wanted = None if n in listed else ["onoise_rsrc"]
            total, contributions = spot_noise(session, "v(comb)", "vrf", n * fe.F_LO + side * fe.F_IF, wanted)
            if "onoise_rsrc" not in contributions:
                raise fe.BenchError("no noise listed for the antenna resistor")
            densities[(n, side)] = total
            parts[(n, side)] = contributions
    return densities, parts


def noise_figure(env, workdir, trim_code=None, emit=True, code=None, phases=()):
    """NF at fe.F_LO and its contributors, and the canceller's code.

    A given trim code skips the search, and a given canceller code the solve. With phases,
    the canceller's code is also solved for the leakage turned to each of them against the
    replica, and the NF at that code is printed, with the trim and the TIAs' noise of the
    test code.
    """
    if phases and code is not None:
        raise fe.BenchError("the leakage phases need the code solve, not a given code")
    with Session(lnta_deck(env, (0, 0)), workdir, name="nf_lnta") as session:
        turned = {}
        if code is None and phases:
            code, _, turned = cancel(session, emit, phases)
        elif code is None:
            code, _ = cancel(session, emit)
        else:
            fe.set_params(session, fe.code_params(*code))
        currents, sources = lnta_currents(session)
        trim_code, gains, tia_parts, tails, _ = baseband(env, workdir, sources, currents, trim_code)
        densities, rf_parts = rf_noise(session, gains)
        baseband_total = sum(tia_parts.values())
        at_phases = {}
        for phase, (phase_code, rejection) in turned.items():
            fe.set_params(session, fe.code_params(*phase_code))
            at_phases[phase] = (phase_code, rejection) + rf_noise(session, gains, listed=(1,))

    core = core_names(env)
    weights = model.weights(max(HARMONICS))
    temperature = env["temp"] + 273.15

    def figures(densities, rf_parts):
        source = {side: rf_parts[(1, side)]["onoise_rsrc"] for side in (-1, 1)}
        factor = model.noise_factor(densities, source, baseband_total, temperature)
        fundamental, folded = rf_shares(rf_parts, source[-1] + source[1], weights, core)
        canceller = sum(value for key, value in fundamental.items() if key.startswith("xcanc") or key == "rrep")
        return factor, source, fundamental, folded, canceller

    factor, source, fundamental, folded, canceller = figures(densities, rf_parts)
    if not emit:
        return factor, trim_code, code

    # contributors, as shares of the antenna's own noise at this temperature
    source_both = source[-1] + source[1]
    tia_shares = {key: value / (model.CONVERSION ** 2 * source_both) for key, value in grouped(tia_parts, core).items()}

    for tia, current in tails.items():
        print(f"{tia} tail current {abs(current) * 1e3:.3f} mA")
    report("RF contributors", fundamental, folded)
    report("baseband contributors", tia_shares, tia_shares)

    fe.emit("nf_dsb_db", model.figure_db(factor))
    fe.emit("trim_code", trim_code)
    fe.emit("canceller_share", canceller)
    fe.emit("lnta_factor_rf", densities[(1, 1)] / source[1])
    fe.emit("tia_share", baseband_total / (model.CONVERSION ** 2 * source_both))
    fe.emit("tia_tail_min_ma", min(abs(current) for current in tails.values()) * 1e3)

    if at_phases:
        worst = []
        for phase, (phase_code, rejection, phase_densities, phase_parts) in at_phases.items():
            phase_factor, _, phase_fundamental, _, phase_canceller = figures(phase_densities, phase_parts)
            nf_db = model.figure_db(phase_factor)
            print(f"leakage at {phase} degrees: code ({phase_code[0]:+d}, {phase_code[1]:+d}), "
                  f"AC rejection {rejection:.1f} dB")
            report(f"RF contributors, leakage at {phase} degrees", phase_fundamental)
            fe.emit(f"nf_phase{phase}_db", nf_db)
            fe.emit(f"canceller_share_phase{phase}", phase_canceller)
            worst.append(nf_db)
        fe.emit("nf_phase_worst_db", max(worst))
    return factor, trim_code, code


def main(trim_code=None):
    """The noise figure; a given trim code (a part trimmed at another LO) skips the search.

    At 27 and 85 C the bench also runs LO 1.0 GHz with the code trimmed at 500 MHz, as a part
    trimmed once runs at the top of the band, and with the canceller at the same code, solved
    for the 600 MHz leakage. At the same temperatures it runs the leakage at LEAK_PHASES
    against the replica.
    """
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    phases = LEAK_PHASES if trim_code is None and env["temp"] in PHASE_TEMPERATURES else ()
    _, trimmed, code = noise_figure(env, workdir, trim_code, phases=phases)
    if trim_code is None and env["temp"] in BAND_TEMPERATURES:
        saved = (fe.F_LO, fe.F_RF)
        try:
            fe.F_LO, fe.F_RF = BAND_TOP, BAND_TOP + fe.F_IF
            factor, _, _ = noise_figure(env, workdir, trimmed, emit=False, code=code)
        finally:
            fe.F_LO, fe.F_RF = saved
        fe.emit("nf_1ghz_db", model.figure_db(factor))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "nf")
