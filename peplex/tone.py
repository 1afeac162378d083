"""Complex amplitude of a tone in a transient waveform."""

import numpy as np


class ToneError(ValueError):
    pass


def tone(time, values, frequency, start, stop, points=4096):
    """Complex amplitude A of the tone at `frequency` in the window [start, stop).

    The waveform is resampled on a uniform grid of `points` samples and correlated
    with exp(-j 2 pi f t), so that x(t) = |A| cos(2 pi f t + angle(A)) for a pure
    tone.  The window must hold a whole number of periods of `frequency`.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ToneError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise ToneError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ToneError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise ToneError("time must rise strictly")
    if not (frequency > 0 and stop > start):
        raise ToneError("the frequency and the window length must be positive")
    if start < time[0] or stop > time[-1]:
        raise ToneError(f"window {start:g} to {stop:g} s lies outside the data "
                        f"({time[0]:g} to {time[-1]:g} s)")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise ToneError(f"the window holds {periods:.4f} periods, not a whole number")
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, values)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def db(ratio):
    """20 log10 of a magnitude ratio; a zero or non-finite ratio is an error."""
    ratio = abs(ratio)
    if not np.isfinite(ratio) or ratio <= 0:
        raise ToneError(f"cannot take dB of {ratio}")
    return 20.0 * np.log10(ratio)
