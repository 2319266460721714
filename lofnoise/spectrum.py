import numpy as np

# GPS L1 FREQUENCY PLAN OF LOFNOISE_LP
# every tone sits on a grid of 4.092 MHz, the IF; the flatness points sit on its half
IF_HZ = 4.092e6
LO_HZ = 384 * IF_HZ         # 1571.328 MHz
RF_HZ = 385 * IF_HZ         # 1575.42 MHz
GRID_HZ = IF_HZ / 2         # 2.046 MHz
FLAT_LOW_HZ = RF_HZ - GRID_HZ    # 1573.374 MHz, IF 2.046 MHz
FLAT_HIGH_HZ = RF_HZ + GRID_HZ   # 1577.466 MHz, IF 6.138 MHz
BIN_TOLERANCE = 1e-6


class SpectrumError(ValueError):
    pass


def record_window(time, values, start, period):
    """The samples of one whole period from start, from a record on a uniform grid."""
    time = np.real(np.asarray(time, dtype=float))
    values = np.asarray(values)
    if time.size != values.size:
        raise SpectrumError("time and values differ in length")
    inside = (time >= start - 1e-15) & (time < start + period - 1e-15)
    count = int(np.count_nonzero(inside))
    if count < 16:
        raise SpectrumError(f"the record holds {count} samples from {start:.6g} s, too few for one period")
    window = time[inside]
    steps = np.diff(window)
    step = period / count
    if np.any(np.abs(steps - step) > 1e-3 * step):
        raise SpectrumError("the record is not sampled uniformly over the period, so its bins are not exact")
    if abs(window[0] - start) > 1e-3 * step:
        raise SpectrumError(f"the record has no sample at the window's start, {start:.6g} s")
    return window, values[inside]


def tone_bin(frequency, period):
    index = frequency * period
    if abs(index - round(index)) > BIN_TOLERANCE * max(1.0, index):
        raise SpectrumError(f"{frequency / 1e6:.6f} MHz does not fall on a bin of a {period * 1e9:.4f} ns record")
    return int(round(index))


def phasors(time, values, start, period, frequencies):
    """Complex peak amplitude of each tone over one whole period from start.

    Refuses a tone that does not sit on a bin, since no window is applied.
    """
    _, samples = record_window(time, values, start, period)
    spectrum = np.fft.rfft(np.real(samples))
    result = {}
    for frequency in frequencies:
        index = tone_bin(frequency, period)
        if not 0 < index < spectrum.size - 1:
            raise SpectrumError(f"{frequency / 1e6:.6f} MHz lies outside the record's band")
        result[frequency] = 2 * spectrum[index] / samples.size
    return result


def power_dbm(amplitude, r_load=50.0):
    magnitude = abs(amplitude)
    if magnitude <= 0:
        return -300.0
    return float(10 * np.log10(magnitude**2 / (2 * r_load) / 1e-3))


def floor_dbm(time, values, start, period, centre, span_bins, exclude, r_load=50.0):
    """Median power per bin within span_bins of centre, leaving out the bins of the tones in exclude."""
    _, samples = record_window(time, values, start, period)
    spectrum = np.fft.rfft(np.real(samples))
    middle = tone_bin(centre, period)
    skipped = {tone_bin(frequency, period) for frequency in exclude}
    chosen = [index for index in range(middle - span_bins, middle + span_bins + 1)
              if 0 < index < spectrum.size - 1 and index not in skipped]
    if not chosen:
        raise SpectrumError("no bin is left for the floor")
    powers = [power_dbm(2 * spectrum[index] / samples.size, r_load) for index in chosen]
    return float(np.median(powers))
