import numpy as np


def tone_amplitude(time, signal, frequency, start, periods):
    """Peak amplitude of the tone at frequency, demodulated over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise ValueError("fewer than 8 samples per period in the window")
    t = time[inside]
    v = signal[inside]
    step = np.gradient(t)
    phasor = np.sum(v * np.exp(-2j * np.pi * frequency * t) * step)
    return 2.0 * abs(phasor) / np.sum(step)


def tone_gain_db(time, output, reference, frequency, start, periods):
    """Gain in dB of the tone from reference to output over a window of whole periods."""
    a_out = tone_amplitude(time, output, frequency, start, periods)
    a_ref = tone_amplitude(time, reference, frequency, start, periods)
    if a_ref <= 0.0:
        raise ValueError("the reference holds no tone")
    return 20.0 * np.log10(a_out / a_ref)


def settle_time(time, output, reference, frequency, start, final_gain_db, tolerance_db=0.5, periods=20):
    """Time from start after which every window's gain stays within tolerance of the final gain.

    Windows of a fixed number of periods step through the record; the result is the start of
    the first window from which no later window strays. Raises when the record never settles.
    """
    width = periods / frequency
    starts = np.arange(start, time[-1] - width, width)
    if len(starts) < 2:
        raise ValueError("record too short for a settling measurement")
    outside = [abs(tone_gain_db(time, output, reference, frequency, t0, periods) - final_gain_db) > tolerance_db
               for t0 in starts]
    if outside[-1]:
        raise ValueError("the gain is still outside its tolerance at the end of the record")
    last_bad = max((i for i, bad in enumerate(outside) if bad), default=-1)
    return starts[last_bad + 1] - start
