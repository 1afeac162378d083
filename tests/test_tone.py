import numpy as np
import pytest

from peplex.tone import ToneError, db, tone


def waveform(amplitude, frequency, phase, stop=200e-9, steps=5001, jitter=False):
    time = np.linspace(0, stop, steps)
    if jitter:
        # uneven steps, as a transient gives them
        time = np.sort(np.concatenate([time, time[:-1] + np.diff(time) * 0.37]))
    return time, amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_known_amplitude_and_phase():
    time, values = waveform(0.3e-3, 25e6, 0.4, jitter=True)
    found = tone(time, values, 25e6, 40e-9, 120e-9)
    assert abs(found) == pytest.approx(0.3e-3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.4, abs=2e-3)


def test_sign_of_phase():
    time, values = waveform(1.0, 25e6, -0.4)
    assert np.angle(tone(time, values, 25e6, 40e-9, 120e-9)) == pytest.approx(-0.4, abs=2e-3)


def test_other_tone_is_rejected():
    time, values = waveform(1.0, 100e6, 0.0)
    _, small = waveform(0.01, 25e6, 0.0)
    found = tone(time, values + small, 25e6, 40e-9, 120e-9)
    assert abs(found) == pytest.approx(0.01, rel=1e-3)


def test_delayed_window_moves_no_amplitude():
    time, values = waveform(2.0, 25e6, 0.0)
    early = tone(time, values, 25e6, 0.0, 80e-9)
    late = tone(time, values, 25e6, 80e-9, 160e-9)
    assert abs(early) == pytest.approx(2.0, rel=1e-3)
    assert abs(late) == pytest.approx(abs(early), rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 70e-9), (150e-9, 230e-9), (-10e-9, 70e-9)])
def test_bad_window_fails(start, stop):
    time, values = waveform(1.0, 25e6, 0.0)
    with pytest.raises(ToneError):
        tone(time, values, 25e6, start, stop)


def test_garbled_waveform_fails():
    time, values = waveform(1.0, 25e6, 0.0)
    values[100] = np.nan
    with pytest.raises(ToneError):
        tone(time, values, 25e6, 40e-9, 120e-9)
    with pytest.raises(ToneError):
        tone(time[::-1], values, 25e6, 40e-9, 120e-9)
    with pytest.raises(ToneError):
        tone(time[:10], values, 25e6, 40e-9, 120e-9)


def test_db():
    assert db(10.0) == pytest.approx(20.0)
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ToneError):
        db(0.0)
