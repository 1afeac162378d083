"""Running ngspice in batch mode from Python."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# Same start-up lines that the kit's own .spiceinit uses; one thread per run.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss": {"process": "ss", "vdd": 1.71, "temp": -40},
    "ff": {"process": "ff", "vdd": 1.89, "temp": 85},
}


class SpiceError(RuntimeError):
    pass


def library_line(process):
    if not COMBINED.exists():
        raise SpiceError(f"device models not found at {COMBINED}")
    return f".lib {COMBINED} {process}"


def run(deck_text, workdir, name="run", timeout=None, spiceinit=SPICEINIT):
    """Write deck_text to workdir/name.sp, run ngspice -b there, return the log text.

    A non-zero exit, a missing simulator or an ngspice error line raises SpiceError.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation(s) aborted" in low:
            raise SpiceError(f"ngspice reported '{line.strip()}'; see {log}")
    return text


VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def figures(text):
    """Lines of the form 'name = number' from an ngspice log, as a dict of floats."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
