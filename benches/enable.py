"""Canceller enable and code steps at the test code: CG current settling and baseband steps."""


import numpy as np

import frontend as fe
from peplex.session import Session
from peplex.settle import largest_step, settling

TRIM = 8
# LO static, so nothing moves faster than the bias lines and the TIAs. The settling takes
# microseconds, so this transient runs 10 us, far past the 250 ns of the receiver runs, at
# about 650 points.
STEP = 25e-9
EDGE = 0.5e-9
START = 0.2e-6
WINDOW = 2e-6
# the last quarter of each window gives the final value and must already be flat
TAIL = 0.25


def stepped(pin, level, flips):
    """Code pin source that starts at its parameter and toggles at each time in `flips`."""
    points = [f"0 {{vdd*p_{pin}}}"]
    for time in flips:
        points.append(f"{time:.6g} {{vdd*{level}}}")
        level = 1 - level
        points.append(f"{time + EDGE:.6g} {{vdd*{level}}}")
    return f"v{pin} {pin} 0 pwl({' '.join(points)})"


def main():
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    code = fe.test_code(env, workdir)

    # CEN rises, then the 16-unit bit of each axis toggles and returns
    events = [START + k * WINDOW for k in range(5)]
    stop = START + len(events) * WINDOW
    params = dict(fe.code_params(*code, cen=0), **fe.trim_params(TRIM))
    deck = fe.receiver(env, "canceller enable and code steps", params, lo=False)
    sources = {"cen": stepped("cen", 0, events[:1]),
               "ci4": stepped("ci4", params["p_ci4"], events[1:3]),
               "cq4": stepped("cq4", params["p_cq4"], events[3:5])}
    for pin, source in sources.items():
        line = f"v{pin} {pin} 0 {{vdd*p_{pin}}}"
        if line not in deck:
            raise fe.BenchError(f"the receiver deck has no line '{line}'")
        deck = deck.replace(line, source)

    # the CG device's fingers, whose drain and source the extraction may swap
    fingers = [fe.device(path) + "[id]" for path in fe.core_devices(env, "cgg", "dcg", "rfin")]
    with Session(deck, workdir, name="enable") as session:
        time, waves = fe.transient(session, stop, [node for pair in fe.IQ for node in pair] + fingers, step=STEP)

    current = sum(np.abs(waves[finger]) for finger in fingers)
    settle = [settling(time, current, start, start + WINDOW, tail=TAIL) for start in events]
    outputs = [fe.differential(waves, positive, negative) for positive, negative in fe.IQ]
    steps = [largest_step(time, outputs, start, start + WINDOW) for start in events]
    during = (time >= events[0]) & (time <= stop)
    enabled = (time >= events[1] - TAIL * WINDOW) & (time <= events[1])
    if abs(current[0]) < 0.2 * abs(current[enabled].mean()):
        raise fe.BenchError(f"CG current {current[0]:.3g} A at the start against {current[enabled].mean():.3g} A enabled")

    fe.emit("cg_current_ma", current[enabled].mean() * 1e3)
    fe.emit("cg_least_ma", current[during].min() * 1e3)
    fe.emit("cg_most_ma", current[during].max() * 1e3)
    fe.emit("enable_settle_us", settle[0] * 1e6)
    fe.emit("code_i_settle_us", max(settle[1:3]) * 1e6)
    fe.emit("code_q_settle_us", max(settle[3:5]) * 1e6)
    fe.emit("code_settle_us", max(settle[1:]) * 1e6)
    fe.emit("enable_baseband_step_v", steps[0])
    fe.emit("baseband_step_v", max(steps))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "enable")
