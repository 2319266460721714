import numpy as np
import pytest

from lofnoise.wave import settle_time, tone_amplitude, tone_gain_db

F = 1575e6
STEP = 20e-12


def record(duration):
    return np.arange(0.0, duration, STEP)


def test_amplitude_of_a_known_tone():
    t = record(200e-9)
    v = 0.3 * np.sin(2 * np.pi * F * t + 0.4) + 0.05
    assert tone_amplitude(t, v, F, 50e-9, 150) == pytest.approx(0.3, rel=1e-3)


def test_amplitude_ignores_another_tone():
    t = record(200e-9)
    v = 0.3 * np.sin(2 * np.pi * F * t) + 0.3 * np.sin(2 * np.pi * 2 * F * t)
    assert tone_amplitude(t, v, F, 50e-9, 150) == pytest.approx(0.3, rel=1e-2)


@pytest.mark.parametrize("ratio, expected", [(4.0, 12.0412), (0.25, -12.0412)])
def test_gain_sign_follows_the_ratio(ratio, expected):
    t = record(200e-9)
    reference = 0.01 * np.sin(2 * np.pi * F * t)
    output = ratio * 0.01 * np.cos(2 * np.pi * F * t)
    assert tone_gain_db(t, output, reference, F, 20e-9, 150) == pytest.approx(expected, abs=0.01)


def test_settle_time_of_a_known_envelope():
    t = record(1.2e-6)
    start = 20e-9
    tau = 100e-9
    envelope = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    reference = 0.01 * np.sin(2 * np.pi * F * t)
    output = 5 * envelope * reference
    final = tone_gain_db(t, output, reference, F, 1.0e-6, 150)
    # a window of width w starting x after the step averages 1 - k exp(-x/tau), with
    # k = (tau/w)(1 - exp(-w/tau)); it is within 0.5 dB once that reaches 10^(-0.5/20)
    width = 20 / F
    k = tau / width * (1 - np.exp(-width / tau))
    expected = tau * np.log(k / (1 - 10 ** (-0.5 / 20)))
    settle = settle_time(t, output, reference, F, start, final)
    assert expected <= settle < expected + width


def test_settle_fails_when_the_record_never_settles():
    t = record(400e-9)
    reference = 0.01 * np.sin(2 * np.pi * F * t)
    output = reference * (1 + 5 * t / t[-1])
    with pytest.raises(ValueError, match="still outside"):
        settle_time(t, output, reference, F, 20e-9, 0.0)


def test_window_outside_the_record_fails():
    t = record(100e-9)
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(ValueError, match="outside the waveform"):
        tone_amplitude(t, v, F, 50e-9, 150)
