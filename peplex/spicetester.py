"""A tester made of an ngspice session: TRIM pins as parameters, readings from transients."""

import numpy as np

from peplex.tone import tone
from peplex.trim import Tester


class SpiceTester(Tester):
    def __init__(self, session, trim_params, frequency, settle, window, cg_pins, cs_pins, step):
        self.session = session
        self.trim_params = trim_params
        self.frequency = frequency
        self.settle = settle
        self.window = window
        self.cg_pins = cg_pins
        self.cs_pins = cs_pins
        self.step = step

    def set_trim(self, code):
        if not 0 <= code < 1 << len(self.trim_params):
            raise ValueError(f"trim code {code} out of range")
        bits = len(self.trim_params)
        lines = [f"alterparam {name}={(code >> (bits - 1 - k)) & 1}" for k, name in enumerate(self.trim_params)]
        self.session.command("\n".join(lines) + "\nreset")

    def read(self):
        stop = self.settle + self.window
        nodes = [f"v({pin})" for pin in self.cg_pins + self.cs_pins]
        self.session.command("save " + " ".join(nodes) + f"\ntran {self.step:g} {stop + 20 * self.step:g} 0 {self.step:g}")
        time, waves, _ = self.session.waveforms(nodes, name="tester")
        readings = []
        for positive, negative in (self.cg_pins, self.cs_pins):
            difference = waves[f"v({positive})"] - waves[f"v({negative})"]
            readings.append(tone(time, difference, self.frequency, self.settle, stop))
        return tuple(readings)
