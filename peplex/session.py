"""One interactive ngspice process driven through its pipe mode.

Searches and solves run many transients on one circuit; keeping one process avoids
reloading the device models each time and keeps the mismatch sample across
`alterparam` and `reset`.
"""

import subprocess
from pathlib import Path

import numpy as np

from peplex import spice

ERRORS = ("error", "fatal", "aborted", "could not find", "unknown subckt", "singular matrix",
          "timestep too small", "no such vector")


class Session:
    def __init__(self, deck_text, workdir, name="session"):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(spice.SPICEINIT)
        self.deck = self.workdir / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = (self.workdir / f"{name}.log").open("w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.workdir, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError as exc:
            raise spice.SpiceError("ngspice is not on PATH") from exc
        self.command(f"source {self.deck.name}")

    def command(self, text):
        """Send one or more lines; return what ngspice printed, raising on an error line."""
        self.count += 1
        marker = f"peplex_done_{self.count}"
        self.process.stdin.write(text.rstrip("\n") + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                self.log.write("".join(lines))
                self.log.flush()
                raise spice.SpiceError(f"ngspice stopped during '{text.splitlines()[0]}'; see {self.log.name}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"### {text}\n{output}")
        self.log.flush()
        for line in lines:
            low = line.lower()
            if "echo peplex_done" in low:
                continue
            if any(word in low for word in ERRORS):
                raise spice.SpiceError(f"ngspice reported '{line.strip()}' during "
                                       f"'{text.splitlines()[0]}'; see {self.log.name}")
        return output

    def waveforms(self, vectors, name="wave", rows=2):
        """Write `vectors` of the current plot and return (scale, {vector: values}, header).

        Fewer than `rows` points is an error (a transient needs two, a spot noise one).
        """
        path = self.workdir / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.command("set wr_singlescale\nset wr_vecnames\n" + f"wrdata {path.name} " + " ".join(vectors))
        if not path.exists():
            raise spice.SpiceError(f"ngspice wrote no {path.name}")
        with path.open() as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
        if data.shape[0] < rows or data.shape[1] != len(vectors) + 1:
            raise spice.SpiceError(f"{path.name} holds {data.shape} values for {len(vectors)} vectors")
        return data[:, 0], {vector: data[:, k + 1] for k, vector in enumerate(vectors)}, header

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
