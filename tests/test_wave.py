import numpy as np
import pytest

from lofnoise.wave import settled_current, tone_amplitude, tone_gain_db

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


def test_settled_current_of_a_known_exponential():
    t = record(2e-6)
    start = 20e-9
    tau = 100e-9
    current = np.where(t > start, 4e-3 * (1 - np.exp(-(t - start) / tau)), 0.0)
    final, settled = settled_current(t, current, 1.9e-6, 0.2e-6, 1.0, 0.5)
    assert final == pytest.approx(4e-3, rel=1e-6)
    assert settled == pytest.approx(start + tau * np.log(100), abs=2 * STEP)


def test_settled_current_fails_while_the_current_still_moves():
    t = record(2e-6)
    current = 4e-3 * t / t[-1]
    with pytest.raises(ValueError, match="still moves"):
        settled_current(t, current, 1.9e-6, 0.2e-6, 1.0, 0.5)


def test_settled_current_fails_on_a_record_with_no_start():
    t = record(2e-6)
    current = np.full_like(t, 4e-3)
    with pytest.raises(ValueError, match="never outside"):
        settled_current(t, current, 1.9e-6, 0.2e-6, 1.0, 0.5)


def test_settled_current_fails_when_the_macro_is_off():
    t = record(2e-6)
    with pytest.raises(ValueError, match="did not start"):
        settled_current(t, np.zeros_like(t), 1.9e-6, 0.2e-6, 1.0, 0.5)


def test_window_outside_the_record_fails():
    t = record(100e-9)
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(ValueError, match="outside the waveform"):
        tone_amplitude(t, v, F, 50e-9, 150)
