"""Settling time and largest step of sampled waveforms."""

import numpy as np


class SettleError(ValueError):
    pass


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise SettleError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettleError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time must rise strictly")
    return time, values


def settling(time, values, start, stop, tolerance=0.01, tail=0.25):
    """Time from `start` until `values` stay within `tolerance` of their final value up to `stop`.

    The final value is the mean of the last `tail` of the window, which must itself be flat
    within a quarter of the tolerance; otherwise the window is too short to tell.
    """
    time, values = _trace(time, values)
    inside = (time >= start) & (time <= stop)
    last_part = (time >= stop - tail * (stop - start)) & (time <= stop)
    if inside.sum() < 10 or last_part.sum() < 3:
        raise SettleError(f"only {inside.sum()} points between {start:.3g} and {stop:.3g} s")
    final = values[last_part].mean()
    if final == 0:
        raise SettleError("the final value is zero, so a relative tolerance means nothing")
    if np.abs(values[last_part] - final).max() > tolerance / 4 * abs(final):
        raise SettleError(f"still moving {stop - start:.3g} s after the step at {start:.3g} s")
    outside = np.abs(values[inside] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[inside][last + 1] - start


def largest_step(time, traces, start, stop):
    """Largest excursion of any trace within [start, stop] from its last value before `start`."""
    largest = None
    for values in traces:
        times, values = _trace(time, values)
        before = times < start
        inside = (times >= start) & (times <= stop)
        if not before.any() or not inside.any():
            raise SettleError(f"no points before {start:.3g} s or between it and {stop:.3g} s")
        step = np.abs(values[inside] - values[before][-1]).max()
        largest = step if largest is None else max(largest, step)
    if largest is None:
        raise SettleError("no trace to measure")
    return float(largest)
