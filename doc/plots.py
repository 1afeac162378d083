"""Datasheet plots at tt from the receiver on transistors."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cgnr  # noqa: E402
import frontend as fe  # noqa: E402
import model as model_bench  # noqa: E402
import nf  # noqa: E402
from peplex import model, spice, trim  # noqa: E402
from peplex.session import Session  # noqa: E402

SIZE = (5, 3.5)
DPI = 100
SOURCE = "extracted LNTA core, other blocks schematic"
LEAK_PHASES = range(0, 360, 15)
CORNERS = ("tt", "ss", "ff")
LO_POINTS = (400e6, 500e6, 1000e6)
# what a figure depends on, for the commit named in its footer
INPUTS = ["circuits", "benches", "peplex", "layout", "signoff", "doc/plots.py", "Makefile"]


class PlotError(RuntimeError):
    pass


def run_folder(folder):
    """SIGNOFF_* settings and the .spiceinit from the s11 run that `make plots` makes first.

    A deck bench's run folder has no header.spice or .spiceinit. signoff writes the corner's
    lines at the top of run.sp, above the cells, and its .spiceinit in the run's spice/ folder,
    so the header is cut from run.sp and written beside the plots' data.
    """
    signoff = folder / "signoff"
    run = signoff / "spec" / "s11" / "tt"
    deck = run / "run.sp"
    netlist = run / "cells.spice"
    spiceinit = signoff / "spice" / ".spiceinit"
    for path in (deck, netlist, spiceinit, run / "run.log"):
        if not path.is_file():
            raise PlotError(f"{path} is missing; `make plots` runs the s11 bench into {signoff} first")

    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise PlotError(f"{deck} has no '.include cells.spice' line below its corner lines")
    header = lines[:lines.index(".include cells.spice")]
    text = "\n".join(header)
    corner = re.search(r"^\* run at (\w+),", text, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    temp = re.search(r"^\.temp ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not (corner and vdd and temp):
        raise PlotError(f"the corner lines of {deck} name no corner, supply or temperature")

    (folder / "header.spice").write_text(text + "\n")
    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner.group(1),
        "SIGNOFF_VDD": vdd.group(1),
        "SIGNOFF_TEMP": temp.group(1),
    })
    env = fe.environment()
    env["spiceinit"] = spiceinit
    env["bench_log"] = run / "run.log"
    return env


def commit():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    name = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", *INPUTS):
        name += " with local changes"
    return name


# figure frame
def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)
    return fig, axes


def save(fig, env, name, caption="", where=None):
    lines = [where or f"{env['corner']}, {env['temp']:g} C, {env['vdd']:g} V, {SOURCE}",
             f"make plots, commit {env['commit']}"]
    if caption:
        lines.insert(0, caption)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    path = ROOT / "doc" / f"{name}.png"
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def write_data(folder, name, columns, rows):
    path = folder / f"{name}.txt"
    np.savetxt(path, np.array(rows, dtype=float), fmt="%.8g", header=" ".join(columns))


def measured(log, name):
    """A .meas result from an ngspice log; the line may go on with 'at= ...'."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise PlotError(f"no {name} in the ngspice log")
    return float(match.group(1))


# S11 at the pad
def s11(env, folder):
    # the s11 bench's own deck under this run's header, with its curve written out
    deck = fe.cell_deck(env, "s11.sp")
    if deck.count("\n.endc") != 1:
        raise PlotError("benches/s11.sp must hold exactly one .control block")
    deck = deck.replace("\n.endc", "\nset wr_singlescale\nset wr_vecnames\nwrdata curve.txt s11\n.endc")
    work = folder / "s11"
    if (work / "curve.txt").exists():
        (work / "curve.txt").unlink()
    log = spice.run(deck, work, "s11", spiceinit=env["spiceinit"].read_text())
    if not (work / "curve.txt").is_file():
        raise PlotError(f"ngspice wrote no {work / 'curve.txt'}")
    data = np.loadtxt(work / "curve.txt", skiprows=1, ndmin=2)
    frequency, curve = data[:, 0], data[:, 1]

    points = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log)]
    if not points or len(frequency) != points[-1] or not np.all(np.isfinite(curve)):
        raise PlotError(f"{work / 'curve.txt'} holds {len(frequency)} points, or some not finite, "
                        f"where the AC sweep ran {points[-1] if points else 'none'}")
    here = measured(log, "s11_db")
    bench = measured(env["bench_log"].read_text(), "s11_db")
    # the deck runs here exactly as in the bench, so its worst value must be the bench's
    if abs(curve.max() - bench) > 0.01 or abs(here - bench) > 0.01:
        raise PlotError(f"S11 here peaks at {curve.max():.3f} dB against {bench:.3f} dB from the s11 bench")
    write_data(folder, "s11", ["frequency_hz", "s11_db"], np.column_stack([frequency, curve]))

    limits = tomllib.loads((ROOT / "signoff" / "peplex.limits.toml").read_text())
    limit = next(row["max"] for row in limits["spec"] if row["name"] == "s11")
    worst = int(np.argmax(curve))
    fig, axes = figure("S11 at the pad, canceller at full scale, one LO phase on")
    axes.plot(frequency / 1e9, curve, color="C0", linewidth=1.5)
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.plot(frequency[worst] / 1e9, curve[worst], "o", color="C0", markersize=4, clip_on=False,
              label=f"worst {curve[worst]:.2f} dB at {frequency[worst] / 1e9:.2f} GHz")
    axes.set_xlabel("Frequency (GHz)", fontsize=9)
    axes.set_ylabel("S11 (dB)", fontsize=9)
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.legend(fontsize=8, loc="center left")
    save(fig, env, "s11")
    print(f"s11: worst {curve[worst]:.2f} dB at {frequency[worst] / 1e9:.3f} GHz")


# leakage rejection against phase
PHASE_LINE = re.compile(r"^phase\s+(\d+) deg: code \(\s*([-+]\d+),\s*([-+]\d+)\), rejection ([-+0-9.]+) dB$")


def phase_rows(log):
    """(phase, code_i, code_q, rejection) of each line that the phase bench prints."""
    if not log.is_file():
        raise PlotError(f"{log} is missing; `make plots` runs the phase bench at each corner first")
    rows = [tuple(float(value) for value in match.groups())
            for line in log.read_text().splitlines() if (match := PHASE_LINE.match(line.strip()))]
    if [int(row[0]) for row in rows] != list(LEAK_PHASES):
        raise PlotError(f"{log} does not hold one line for each of the {len(LEAK_PHASES)} phases")
    return rows


# leakage rejection against phase, from the phase bench's run at each corner
def leak_phase(env, folder):
    fig, axes = figure("Leakage rejection at RFIN, 600 MHz, refined code")
    worst = {}
    for colour, corner in zip(("C0", "C1", "C2"), CORNERS):
        rows = phase_rows(folder / f"phase_{corner}" / "spec" / "phase" / corner / "command.log")
        write_data(folder, f"leak_phase_{corner}", ["phase_deg", "code_i", "code_q", "rejection_db"], rows)
        data = np.array(rows)
        axes.plot(data[:, 0], data[:, 3], "o-", color=colour, markersize=3.5, linewidth=1.2, label=corner)
        worst[corner] = data[:, 3].min()
    axes.axhline(20, color="0.4", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=8, loc="lower left")
    axes.set_xlabel("Leakage phase against the replica (degrees)", fontsize=9)
    axes.set_ylabel("Rejection at RFIN (dB)", fontsize=9)
    axes.set_xlim(-5, 350)
    axes.set_xticks(range(0, 360, 45))
    axes.set_ylim(bottom=0)
    save(fig, env, "leak_phase", "phase bench: AC rejection at RFIN, |base| over |residual|; dashed: 20 dB",
         where=f"tt, ss and ff corners, {SOURCE}")
    print("leak_phase: worst " + ", ".join(f"{corner} {value:.1f} dB" for corner, value in worst.items()))


class Replay(trim.Tester):
    """Readings already taken at every code, served to the trim's search."""

    def __init__(self, readings):
        self.readings = readings
        self.code = None

    def set_trim(self, code):
        self.code = code

    def read(self):
        return self.readings[self.code]


# CG over CS mismatch against TRIM
def trim_curve(env, folder):
    # the cgnr bench's deck and tester: its two current tones idle, the -40 dBm tone on,
    # canceller at its test code
    codes = range(1 << trim.BITS)
    readings = {}
    canceller = cgnr.canceller_code(env, folder / "trim_curve")
    with Session(cgnr.deck(env, canceller), folder / "trim_curve", name="cgnr") as session:
        tester = cgnr.simulated_tester(session)
        for code in codes:
            tester.set_trim(code)
            readings[code] = tester.read()
    mismatch = np.array([trim.mismatch_db(readings[code]) for code in codes])
    # each reading is from the operating point after a reset, so the search on the recorded
    # readings picks what it would pick on the session
    picked = trim.trim(Replay(readings)).code
    rows = [(code, readings[code][0].real, readings[code][0].imag, readings[code][1].real,
             readings[code][1].imag, mismatch[code]) for code in codes]
    write_data(folder, "trim_curve", ["code", "cg_re_v", "cg_im_v", "cs_re_v", "cs_im_v", "mismatch_db"], rows)

    anchor = int(np.argmin(np.abs(mismatch)))
    ideal = [mismatch[anchor] + 20 * math.log10(trim.bank_gain(code) / trim.bank_gain(anchor)) for code in codes]
    fig, axes = figure("CG over CS mismatch at the tester, -40 dBm, canceller at its test code")
    axes.plot(codes, mismatch, "o-", color="C0", markersize=3.5, linewidth=1.2, label="measured")
    axes.plot(codes, ideal, "--", color="0.4", linewidth=1, label=f"ideal bank through code {anchor}")
    axes.plot(picked, mismatch[picked], "s", color="C3", markersize=7, fillstyle="none",
              label=f"trim picks {picked}, {mismatch[picked]:+.2f} dB")
    axes.axhline(0, color="0.2", linewidth=0.6)
    axes.set_xlabel("TRIM code", fontsize=9)
    axes.set_ylabel("CG over CS mismatch (dB)", fontsize=9)
    axes.set_xticks(list(codes))
    axes.legend(fontsize=8, loc="upper left")
    save(fig, env, "trim_curve")
    print(f"trim_curve: {mismatch[0]:+.2f} dB at code 0, {mismatch[-1]:+.2f} dB at code 15, trim picks {picked}")


# conversion gain and noise figure across the band
def printed(function, trim_code, names):
    """Run a bench's main here and read the named figures from what it prints."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function(trim_code)
    text = buffer.getvalue()
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match:
            raise PlotError(f"{function.__module__} printed no {name}")
        found[name] = float(match.group(1))
    return found


def gain_nf(env, folder):
    # the model bench and the nf bench at each LO, each in its own folder, with the TIAs at
    # the code trimmed at 500 MHz, as a part runs; the model's curve takes the 500 MHz block
    # figures
    rows = []
    parameters = trimmed = None
    saved = (fe.F_LO, fe.F_RF, os.environ["SIGNOFF_DIR"])
    try:
        for f_lo in sorted(LO_POINTS, key=lambda f: f != 500e6):
            fe.F_LO, fe.F_RF = f_lo, f_lo + fe.F_IF
            work = folder / "gain_nf" / f"{f_lo / 1e6:.0f}"
            work.mkdir(parents=True, exist_ok=True)
            os.environ["SIGNOFF_DIR"] = str(work)
            figures = printed(model_bench.main, trimmed, ["trim_code", "transistor_gain_db", "model_gain_db",
                                                          "model_nf_db"])
            if f_lo == 500e6:
                parameters = model.Parameters.load(work / "model_parameters.json")
                trimmed = int(figures["trim_code"])
            figures.update(printed(nf.main, trimmed, ["nf_dsb_db"]))
            rows.append((f_lo, figures["transistor_gain_db"], figures["model_gain_db"], figures["nf_dsb_db"],
                         figures["model_nf_db"]))
    finally:
        fe.F_LO, fe.F_RF, os.environ["SIGNOFF_DIR"] = saved
    if parameters is None:
        raise PlotError("no model parameters at 500 MHz")
    rows.sort()
    write_data(folder, "gain_nf", ["lo_hz", "transistor_gain_db", "model_gain_db", "nf_db", "model_nf_db"], rows)

    band = np.linspace(0.4e9, 1.0e9, 61)
    gain = [model.conversion_gain_db(replace(parameters, f_lo=f)) for f in band]
    noise = [model.noise_figure_db(replace(parameters, f_lo=f)) for f in band]
    points = np.array(rows)
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3), dpi=DPI)
    upper.set_title("Conversion gain and DSB noise figure across the band", fontsize=10)
    upper.plot(band / 1e9, gain, color="C0", linewidth=1.5, label="model, 500 MHz parameters")
    upper.plot(points[:, 0] / 1e9, points[:, 1], "o", color="C0", markersize=5, label="receiver transient")
    upper.set_ylabel("Gain (dB)", fontsize=9)
    lower.plot(band / 1e9, noise, color="C1", linewidth=1.5, label="model, 500 MHz parameters")
    lower.plot(points[:, 0] / 1e9, points[:, 3], "s", color="C1", markersize=5, label="nf bench")
    lower.set_ylabel("NF (dB)", fontsize=9)
    lower.set_xlabel("LO frequency (GHz), RF 25 MHz above", fontsize=9)
    for axes, corner in ((upper, "lower left"), (lower, "upper left")):
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.tick_params(labelsize=8)
        axes.legend(fontsize=7, loc=corner)
    save(fig, env, "gain_nf", f"lines: model; points: transistors (gain), .noise folded by the model (NF); "
                              f"TRIM {trimmed} from 500 MHz")
    print("gain_nf: " + ", ".join(f"{f / 1e9:.1f} GHz {g:.2f} dB and {n:.2f} dB" for f, g, _, n, _ in rows))


# in the order they run; each takes (env, folder) and writes doc/NAME.png and FOLDER/NAME.txt
PLOTS = [s11, leak_phase, trim_curve, gain_nf]


def main():
    if len(sys.argv) < 2:
        raise PlotError("usage: plots.py FOLDER [PLOT ...], FOLDER holding the s11 run in signoff/")
    folder = Path(sys.argv[1]).resolve()
    chosen = sys.argv[2:] or [plot.__name__ for plot in PLOTS]
    unknown = set(chosen) - {plot.__name__ for plot in PLOTS}
    if unknown:
        raise PlotError(f"no plot named {', '.join(sorted(unknown))}")

    env = run_folder(folder)
    if env["corner"] != "tt":
        raise PlotError(f"the plots are made at tt, not {env['corner']}")
    env["commit"] = commit()
    for plot in PLOTS:
        if plot.__name__ in chosen:
            plot(env, folder)
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "plots")
