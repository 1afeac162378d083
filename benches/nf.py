"""DSB noise figure: .noise of the LNTA with the canceller at its test code, and of the
TIAs with the combiner, folded over the 4-phase mixer's harmonics.

ngspice has no periodic noise analysis, so this is an estimate.  The LNTA runs with
each mixer holding LO0 on, its baseband pins on measuring sources at the common mode;
the CG and CS currents are combined by the bench with the TIAs' transimpedances to
the I output.  The TIAs run at 25 MHz with a noiseless stand-in for the source that
a 25% switch shows them, 4 (R_switch + R_load).
"""

import re
import sys

import numpy as np

import frontend as fe
from peplex import fold
from peplex.session import Session

HARMONICS = (1, 3, 5, 7)
TRIM = 8
SWITCH = {"cg": 50.0, "cs": 15.0}
LOAD = {"cg": 300.0, "cs": 100.0}
SUFFIXES = (".id", ".1overf", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
            ".rd", ".rg", ".rs", "_1overf", "_thermal")


def bias_loads():
    # receiving diodes for the bias outputs that these decks leave unused
    lines = []
    for k in range(4):
        lines.append(f"xload{k} ibp_t{k} ibp_t{k} vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 "
                     "ad=4.06 as=4.06 pd=28.6 ps=28.6")
    return lines


def tia_deck(env):
    """tia_cg and tia_cs of the I path, with the combiner and the pin loads."""
    lines = [fe.header(env, "nf: TIA and combiner noise at 25 MHz"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ibn_l ibn_c ibp_c ibp_t0 ibp_t1 ibp_t2 ibp_t3 vcm bias",
             "xnl ibn_l ibn_l 0 0 sky130_fd_pr__nfet_01v8 w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.2 ps=9.2",
             "xnc ibn_c ibn_c 0 0 sky130_fd_pr__nfet_01v8 w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.2 ps=9.2",
             "xpc ibp_c ibp_c vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.5 ad=9 as=9 pd=62.6 ps=62.6"]
    lines += bias_loads()[2:]
    lines += [f"v{pin} {pin} 0 {{vdd*{(TRIM >> (3 - k)) & 1}}}" for k, pin in enumerate(fe.TRIM_PINS)]
    for path in ("cg", "cs"):
        source = 4 * (SWITCH[path] + LOAD[path])
        for side in ("p", "n"):
            lines.append(f"rs{path}{side} {path}{side} {path}{side}b {source:g} noisy=0")
            lines.append(f"cs{path}{side} {path}{side}b 0 1u")
            sign = "" if side == "p" else "-"
            lines.append(f"i{path}{side} 0 {path}{side} dc 0 ac {{{sign}0.5*a_{path}}}")
    lines += [".param a_cg=1 a_cs=0",
              "xtcg cgp cgn tcgp tcgn trim3 trim2 trim1 trim0 vcm ibp_t0 vdd 0 tia_cg",
              "xtcs csp csn tcsp tcsn vcm ibp_t2 vdd 0 tia_cs",
              "xcomb tcgp tcgn cgqp cgqn tcsp tcsn csqp csqn outip outin outqp outqn 0 combiner",
              # Q-path TIAs with idle inputs, for the combiner's other arms
              "xtcgq cgqip cgqin cgqp cgqn trim3 trim2 trim1 trim0 vcm ibp_t1 vdd 0 tia_cg",
              "xtcsq csqip csqin csqp csqn vcm ibp_t3 vdd 0 tia_cs"]
    for pin in fe.OUTPUTS:
        lines.append(f"cl{pin} {pin} 0 1p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def tia_figures(env, workdir):
    with Session(tia_deck(env), workdir, name="nf_tia") as session:
        gains = {}
        for path in ("cg", "cs"):
            session.command(f"alterparam a_cg={int(path == 'cg')}\nalterparam a_cs={int(path == 'cs')}\nreset")
            session.command(f"ac lin 1 {fe.F_IF:g} {fe.F_IF:g}")
            out = session.command("print v(outip)-v(outin)")
            match = re.search(r"=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", out)
            if not match:
                raise fe.BenchError(f"no transimpedance for the {path} path")
            gains[path] = abs(complex(float(match.group(1)), float(match.group(2))))
        session.command("alterparam a_cg=1\nalterparam a_cs=0\nreset")
        session.command(f"noise v(outip,outin) icgp lin 1 {fe.F_IF:g} {fe.F_IF:g}")
        out = session.command("print onoise_spectrum")
        match = re.search(r"onoise_spectrum\s*=\s*([-+0-9.eE]+)", out)
        if not match:
            raise fe.BenchError("no TIA output noise")
        baseband = float(match.group(1)) ** 2
    return gains, baseband


def lnta_deck(env, code, gains):
    lines = [fe.header(env, "nf: LNTA and canceller noise at RF"),
             ".param " + " ".join(f"{k}={v}" for k, v in fe.code_params(*code).items()),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ibn_l ibn_c ibp_c ibp_t0 ibp_t1 ibp_t2 ibp_t3 vcm bias"]
    lines += bias_loads()
    lines += ["vrf rfs 0 dc 0 ac 1",
              "rsrc rfs rfb 50",
              "cboard rfb rfin 1n",
              "rrep replica 0 50",
              "xlnta rfin outcg outcs ibn_l vdd 0 lnta",
              "xcanc replica rfin cen " + " ".join(fe.CODE_PINS) + " ibp_c ibn_c vdd 0 canceller",
              "vcen cen 0 {vdd*p_cen}"]
    lines += [f"v{pin} {pin} 0 {{vdd*p_{pin}}}" for pin in fe.CODE_PINS]
    lines += ["vlo0 lo0 0 {vdd}", "vlo1 lo1 0 0", "vlo2 lo2 0 0", "vlo3 lo3 0 0",
              "xmcg outcg lo0 lo1 lo2 lo3 mgip mgin mgqp mgqn vdd 0 mixer wsw=21 wdrv=3",
              "xmcs outcs lo0 lo1 lo2 lo3 msip msin msqp msqn vdd 0 mixer wsw=71 wdrv=8",
              "vbb bb 0 0.4"]
    for mixer in ("mg", "ms"):
        for pin in ("ip", "in", "qp", "qn"):
            lines.append(f"vm{mixer}{pin} {mixer}{pin} bb 0")
    # combination: Z_cg i_cg - Z_cs i_cs, in volts at the I output; g_cg is set by the trim
    lines += [f".param g_cg={gains['cg']:.6g}",
              "hcg ncg 0 vmmgip {g_cg}",
              f"hcs comb ncg vmmsip {-gains['cs']:.6g}",
              ".end"]
    return "\n".join(lines) + "\n"


def totals(names):
    return [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"
            and not name.endswith(SUFFIXES)]


def lnta_noise(env, workdir, code, gains):
    densities = {}
    canceller = {}
    with Session(lnta_deck(env, code, gains), workdir, name="nf_lnta") as session:
        # the production trim equalises the two paths' signal; here it is done exactly
        session.command(f"ac lin 1 {fe.F_RF:g} {fe.F_RF:g}")
        cg, cs = (abs(complex(*values)) for values in
                  fe.read_complex(session, ["i(vmmgip)", "i(vmmsip)"]))
        weight = gains["cs"] * cs / cg
        session.command(f"alterparam g_cg={weight:.6g}\nreset")
        session.command("op")
        for n in HARMONICS:
            for side in (-1, 1):
                frequency = n * fe.F_LO + side * fe.F_IF
                session.command(f"noise v(comb) vrf lin 1 {frequency:g} {frequency:g} 1")
                names = re.findall(r"^\s+(onoise\S*)\s*:", session.command("display"), re.MULTILINE)
                wanted = totals(names)
                if "onoise_rsrc" not in wanted:
                    raise fe.BenchError("no noise listed for the antenna resistor")
                _, values, _ = session.waveforms(["onoise_spectrum"] + wanted, name="noise", rows=1)
                total = float(values["onoise_spectrum"][0]) ** 2
                source = float(values["onoise_rsrc"][0]) ** 2
                parts = [name for name in wanted if ".xcanc." in name or name == "onoise_rrep"]
                densities[(n, side)] = total
                if n == 1:
                    densities[("source", side)] = source
                    canceller[side] = sum(float(values[name][0]) ** 2 for name in parts) / source
    return densities, canceller, weight / gains["cg"]


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    code, _, _ = fe.ac_code(env, workdir)
    gains, baseband = tia_figures(env, workdir)
    densities, canceller, trim_ratio = lnta_noise(env, workdir, code, gains)
    total = {key: value for key, value in densities.items() if key[0] != "source"}
    source = {side: densities[("source", side)] for side in (-1, 1)}
    factor = fold.noise_factor(total, source, baseband, env["temp"] + 273.15)
    fe.emit("nf_dsb_db", fold.figure_db(factor))
    fe.emit("canceller_share", canceller[1])
    fe.emit("cg_weight_over_code8", trim_ratio)
    fe.emit("lnta_factor_rf", total[(1, 1)] / source[1])
    fe.emit("tia_share", baseband / (fold.CONVERSION ** 2 * (source[1] + source[-1])))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"nf failed: {error}", file=sys.stderr)
        sys.exit(1)
