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


def constant_column(vectors, name):
    """The one value of a column that a deck writes as a constant beside its waveforms."""
    values = np.real(vectors[name])
    if np.ptp(values) > 1e-9 * max(1e-6, abs(values[0])):
        raise ValueError(f"{name} is not constant")
    return float(values[0])


def settled_current(time, current, stop, quiet_s, band_pct, drift_pct):
    """Final value of a current and the time from which it stays within band_pct of it until stop.

    The final value is the mean over the quiet window of quiet_s before stop, and the current
    must move less than drift_pct there. Raises when it has no final value or never left the band.
    """
    quiet = (time >= stop - quiet_s) & (time < stop)
    if np.count_nonzero(quiet) < 10:
        raise ValueError("the quiet window holds too few points")
    final = float(np.mean(current[quiet]))
    if final <= 0:
        raise ValueError(f"the current is {final * 1e3:.4g} mA at the end of the quiet window, so the macro did not start")
    drift = 100 * np.ptp(current[quiet]) / final
    if drift > drift_pct:
        raise ValueError(f"the current still moves {drift:.2f}% in the quiet window, so it has no final value")

    outside = np.nonzero((time < stop) & (np.abs(current - final) > band_pct / 100 * final))[0]
    if outside.size == 0:
        raise ValueError("the current is never outside its band, so the record holds no start")
    return final, float(time[outside[-1] + 1])
