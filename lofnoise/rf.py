import re

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
BAND = (1550e6, 1600e6)
CENTRE = 1575e6
Z0 = 50.0
Z0_DIFFERENTIAL = 2 * Z0

S_NAME = re.compile(r"^s_(\d+)_(\d+)$", re.IGNORECASE)


# INPUT CHECKS

def _vector(values, name, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _sweep(freq, values, name):
    freq = _vector(freq, "frequency")
    values = _vector(values, name, dtype=complex)
    if freq.size != values.size:
        raise ValueError(f"frequency has {freq.size} points, {name} has {values.size}")
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise strictly over at least two points")
    return freq, values


def _check_band(freq, f_lo, f_hi):
    if not f_lo < f_hi:
        raise ValueError(f"band edges {f_lo} and {f_hi} are not in order")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise ValueError(
            f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover {f_lo:.6g} to {f_hi:.6g} Hz"
        )


def _in_band(freq, values, f_lo, f_hi):
    """Points inside the band, with both edges added by linear interpolation."""
    _check_band(freq, f_lo, f_hi)
    inside = (freq > f_lo) & (freq < f_hi)
    edges = np.interp([f_lo, f_hi], freq, values.real) + 1j * np.interp([f_lo, f_hi], freq, values.imag)
    band_freq = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return band_freq, band_values


def _db20(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise ValueError("a magnitude of zero has no value in dB")
    return 20 * np.log10(magnitude)


# S-PARAMETERS

def network_from_sp(vectors, z0=Z0):
    """A skrf Network from the vectors of an ngspice sp analysis (frequency, S_i_j)."""
    if "frequency" not in vectors:
        raise ValueError("sp vectors hold no frequency")
    freq = _vector(np.real(vectors["frequency"]), "frequency")

    entries = {}
    for name, values in vectors.items():
        match = S_NAME.match(name)
        if match:
            entries[(int(match.group(1)), int(match.group(2)))] = values
    if not entries:
        raise ValueError("sp vectors hold no S_i_j entries")
    ports = max(max(key) for key in entries)
    missing = [f"S_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1) if (i, j) not in entries]
    if missing:
        raise ValueError(f"sp vectors for {ports} ports lack {', '.join(missing)}")

    s = np.empty((freq.size, ports, ports), dtype=complex)
    for (i, j), values in entries.items():
        values = _vector(values, f"S_{i}_{j}", dtype=complex)
        if values.size != freq.size:
            raise ValueError(f"S_{i}_{j} has {values.size} points, frequency has {freq.size}")
        s[:, i - 1, j - 1] = values
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)


def _ports(network, count):
    if network.nports != count:
        raise ValueError(f"expected a {count}-port network, got {network.nports} ports")


def mixed_mode(network):
    """Mixed-mode copy of a 2-port (p, n) or 4-port (in p, in n, out p, out n) network."""
    if network.nports not in (2, 4):
        raise ValueError(f"mixed mode needs 2 or 4 single-ended ports, got {network.nports}")
    converted = network.copy()
    converted.se2gmm(p=network.nports // 2)
    return converted


def sdd11(network):
    """Differential input reflection of a 2-port (p, n) with 50 ohm ports, referred to 100 ohm."""
    _ports(network, 2)
    if not np.allclose(network.z0, Z0):
        raise ValueError(f"sdd11 needs {Z0:g} ohm ports; renormalise the network first")
    return mixed_mode(network).s[:, 0, 0]


def differential_impedance(sdd11_values):
    gamma = np.asarray(sdd11_values, dtype=complex)
    return Z0_DIFFERENTIAL * (1 + gamma) / (1 - gamma)


def differential_and_common(network):
    """Differential and common-mode 2-ports of a 4-port amplifier."""
    _ports(network, 4)
    converted = mixed_mode(network)
    frequency = converted.frequency
    dd = skrf.Network(frequency=frequency, s=converted.s[:, 0:2, 0:2], z0=converted.z0[:, 0:2])
    cc = skrf.Network(frequency=frequency, s=converted.s[:, 2:4, 2:4], z0=converted.z0[:, 2:4])
    return dd, cc


def worst_s11_db(freq, sdd11_values, f_lo=BAND[0], f_hi=BAND[1]):
    """Largest |Sdd11| in dB over the band, the edges interpolated."""
    freq, values = _sweep(freq, sdd11_values, "sdd11")
    _, band_values = _in_band(freq, values, f_lo, f_hi)
    # An exact match reads as -300 dB rather than minus infinity
    worst = max(float(np.max(np.abs(band_values))), 1e-15)
    return float(_db20(worst))


def series_resonance(freq, z):
    """Frequency where Im(z) rises through zero, by linear interpolation."""
    freq, z = _sweep(freq, z, "impedance")
    reactance = z.imag
    crossings = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if crossings.size == 0:
        raise ValueError(
            f"no series resonance between {freq[0]:.6g} and {freq[-1]:.6g} Hz "
            f"(reactance {reactance[0]:.4g} to {reactance[-1]:.4g} ohm)"
        )
    if crossings.size > 1:
        raise ValueError(f"{crossings.size} series resonances in the sweep, expected one")
    k = crossings[0]
    return float(freq[k] - reactance[k] * (freq[k + 1] - freq[k]) / (reactance[k + 1] - reactance[k]))


def match_frequency(freq, gamma):
    """Frequency of the least |gamma|, a parabola through the least point and its neighbours.

    A match at either end of the sweep has no frequency that the sweep can give.
    """
    freq, gamma = _sweep(freq, gamma, "reflection")
    magnitude = np.abs(gamma)
    at = int(np.argmin(magnitude))
    if at in (0, freq.size - 1):
        raise ValueError(
            f"the best match lies at the end of the sweep, {freq[at]:.6g} Hz "
            f"(sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz)"
        )
    f_low, f_mid, f_high = freq[at - 1:at + 2]
    m_low, m_mid, m_high = magnitude[at - 1:at + 2] ** 2
    # vertex of the parabola through the three points
    numerator = (f_mid - f_low) ** 2 * (m_mid - m_high) - (f_mid - f_high) ** 2 * (m_mid - m_low)
    denominator = (f_mid - f_low) * (m_mid - m_high) - (f_mid - f_high) * (m_mid - m_low)
    if denominator == 0:
        return float(f_mid)
    return float(min(max(f_mid - 0.5 * numerator / denominator, f_low), f_high))


def series_q(freq, z, resonance=None):
    """Loaded Q of a series resonance, (f0 / 2R) dX/df at the zero crossing."""
    freq, z = _sweep(freq, z, "impedance")
    if resonance is None:
        resonance = series_resonance(freq, z)
    slope = np.interp(resonance, freq, np.gradient(z.imag, freq))
    resistance = np.interp(resonance, freq, z.real)
    if resistance <= 0:
        raise ValueError(f"resistance at resonance is {resistance:.4g} ohm")
    return float(resonance * slope / (2 * resistance))


# GAIN AND BALANCE

def gain_db(v_out_diff, v_in_diff):
    v_out = _vector(v_out_diff, "output voltage", dtype=complex)
    v_in = _vector(v_in_diff, "input voltage", dtype=complex)
    if v_out.size != v_in.size:
        raise ValueError(f"output has {v_out.size} points, input has {v_in.size}")
    gain = _db20(np.abs(v_out)) - _db20(np.abs(v_in))
    return float(gain[0]) if gain.size == 1 else gain


def flatness_db(freq, gain, f0=CENTRE, band=BAND):
    """Largest |G(f) - G(f0)| over the band, always zero or more."""
    freq, values = _sweep(freq, gain, "gain")
    if np.any(values.imag != 0):
        raise ValueError("gain in dB must be real")
    _check_band(freq, *band)
    if not band[0] <= f0 <= band[1]:
        raise ValueError(f"reference frequency {f0:.6g} Hz lies outside the band")
    reference = np.interp(f0, freq, values.real)
    _, band_values = _in_band(freq, values, *band)
    return float(np.max(np.abs(band_values.real - reference)))


def imbalance_db(v_p, v_n):
    """|20 log10(|v_p| / |v_n|)|, the same whichever half is larger."""
    v_p = _vector(v_p, "v_p", dtype=complex)
    v_n = _vector(v_n, "v_n", dtype=complex)
    if v_p.size != v_n.size:
        raise ValueError(f"v_p has {v_p.size} points, v_n has {v_n.size}")
    imbalance = np.abs(_db20(np.abs(v_p)) - _db20(np.abs(v_n)))
    return float(imbalance[0]) if imbalance.size == 1 else imbalance


# NOISE

def noise_figure_db(inoise, r_source=Z0_DIFFERENTIAL, t0=290.0, includes_source=True):
    """Noise figure from ngspice's input-referred noise density in V/sqrt(Hz).

    With the source resistor noisy at t0, F = inoise^2 / (4 k t0 R). With a
    noiseless source resistor (noisy=0), F = 1 + inoise^2 / (4 k t0 R).
    """
    density = _vector(inoise, "inoise")
    if np.any(density < 0):
        raise ValueError("inoise must be a density in V/sqrt(Hz), never negative")
    if r_source <= 0 or t0 <= 0:
        raise ValueError("source resistance and temperature must be positive")
    ratio = density**2 / (4 * BOLTZMANN * t0 * r_source)
    factor = ratio if includes_source else 1 + ratio
    if np.any(factor <= 0):
        raise ValueError("noise factor must be positive")
    figure = 10 * np.log10(factor)
    return float(figure[0]) if figure.size == 1 else figure


# STABILITY

def renormalized(network, z0=Z0):
    """Copy of a network with every port referred to the real impedance z0.

    skrf's renormalize passes through the Z-matrix, which a series element between high-impedance
    ports barely has, so the wave transform S' = C (S - G)(1 - G S)^-1 C^-1 is used instead. For
    real impedances it is the same power-wave renormalisation.
    """
    s = network.s
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinite values")
    old = np.asarray(network.z0)
    if not np.all(np.isfinite(old)) or np.any(old.imag != 0) or np.any(old.real <= 0):
        raise ValueError("port impedances must be real, finite and positive")
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError(f"reference impedance {z0} is not a positive value")

    old = old.real
    reflection = (z0 - old) / (z0 + old)
    scale = (z0 + old) / (2 * np.sqrt(z0 * old))
    identity = np.eye(network.nports)
    converted = np.empty_like(s)
    for index in range(s.shape[0]):
        g = np.diag(reflection[index])
        c = np.diag(scale[index])
        inner = np.linalg.solve((identity - g @ s[index]).T, (s[index] - g).T).T
        converted[index] = c @ inner @ np.linalg.inv(c)
    return skrf.Network(frequency=network.frequency, s=converted, z0=z0)


def _two_port_terms(network):
    _ports(network, 2)
    s = network.s
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinite values")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def mu_values(network):
    """Edwards-Sinsky mu of a 2-port at every frequency."""
    s11, s12, s21, s22, delta = _two_port_terms(network)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_min(network):
    return float(np.min(mu_values(network)))


def delta_values(network):
    """|S11 S22 - S12 S21| of a 2-port at every frequency."""
    return np.abs(_two_port_terms(network)[4])


def rollett_k(network):
    """Rollett's K of a 2-port at every frequency.

    A unilateral point (S12 S21 = 0) reads as infinite, with the sign of the numerator.
    """
    s11, s12, s21, s22, delta = _two_port_terms(network)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    product = np.abs(s12 * s21)
    bilateral = product > 0
    k = np.copysign(np.inf, numerator)
    k[bilateral] = numerator[bilateral] / (2 * product[bilateral])
    return k


def stability_figures(network):
    """Least mu with K and |Delta| at its frequency, and the extremes of K, |Delta|, |S11| and |S22|."""
    mu = mu_values(network)
    k = rollett_k(network)
    delta = delta_values(network)
    s11 = np.abs(network.s[:, 0, 0])
    s22 = np.abs(network.s[:, 1, 1])
    freq = network.f
    at_mu = int(np.argmin(mu))
    at_k = int(np.argmin(k))
    at_delta = int(np.argmax(delta))
    at_s11 = int(np.argmax(s11))
    at_s22 = int(np.argmax(s22))
    return {
        "mu": float(mu[at_mu]),
        "mu_hz": float(freq[at_mu]),
        "k_at_mu": float(k[at_mu]),
        "delta_at_mu": float(delta[at_mu]),
        "k_min": float(k[at_k]),
        "k_min_hz": float(freq[at_k]),
        "delta_max": float(delta[at_delta]),
        "delta_max_hz": float(freq[at_delta]),
        "s11_max": float(s11[at_s11]),
        "s11_max_hz": float(freq[at_s11]),
        "s22_max": float(s22[at_s22]),
        "s22_max_hz": float(freq[at_s22]),
    }


# LINEARITY

def iip3_dbm(p_in_dbm, p_fund_dbm, p_im3_dbm):
    """Input intercept from one two-tone point, per-tone powers in dBm."""
    values = [float(value) for value in (p_in_dbm, p_fund_dbm, p_im3_dbm)]
    if not all(np.isfinite(values)):
        raise ValueError("two-tone powers must be finite")
    p_in, p_fund, p_im3 = values
    if p_im3 >= p_fund:
        raise ValueError(f"IM3 ({p_im3} dBm) is not below the fundamental ({p_fund} dBm)")
    return p_in + (p_fund - p_im3) / 2


def tone_power_dbm(time, voltage, frequency, r_load=Z0):
    """Power in r_load of the tone at frequency, from a uniformly sampled record.

    The record must hold a whole number of periods of every tone of interest,
    because no window is applied.
    """
    time = _vector(time, "time")
    voltage = _vector(voltage, "voltage")
    if time.size != voltage.size or time.size < 4:
        raise ValueError("time and voltage must match and hold at least four samples")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("time must be sampled uniformly")
    span = steps.mean() * time.size
    index = frequency * span
    if abs(index - round(index)) > 1e-6:
        raise ValueError(f"{frequency:.6g} Hz is not a bin of a {span:.6g} s record")
    index = int(round(index))
    if not 0 < index < time.size // 2:
        raise ValueError(f"{frequency:.6g} Hz lies outside the record's band")
    amplitude = 2 * np.abs(np.fft.rfft(voltage)[index]) / time.size
    return float(10 * np.log10(amplitude**2 / (2 * r_load) / 1e-3))
