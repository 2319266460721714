from pathlib import Path

import numpy as np

PAIRS_PER_LINE = 4  # Touchstone 1.0 limit for networks of three or more ports


def _entries(matrix):
    """The S-matrix of one frequency in file order, split into data lines."""
    ports = matrix.shape[0]
    # a 2-port is the one case written column-major (S11 S21 S12 S22) and on a single line
    if ports == 2:
        return [[matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]]
    lines = []
    for row in matrix:
        for start in range(0, ports, PAIRS_PER_LINE):
            lines.append(list(row[start:start + PAIRS_PER_LINE]))
    return lines


def write_touchstone(path, frequency, s, z0=50.0, comments=()):
    """Touchstone 1.0 file of S-parameters in real and imaginary parts, frequency in GHz.

    s holds one matrix a frequency, s[k, i, j] = S_(i+1)(j+1), every port referred to z0.
    """
    path = Path(path)
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[1] < 1:
        raise ValueError(f"S-parameters must be one square matrix a frequency, got shape {s.shape}")
    ports = s.shape[1]
    if path.suffix.lower() != f".s{ports}p":
        raise ValueError(f"a {ports}-port Touchstone file must end in .s{ports}p, not {path.name}")
    if frequency.ndim != 1 or frequency.size != s.shape[0] or frequency.size < 1:
        raise ValueError(f"{frequency.size} frequencies for {s.shape[0]} matrices")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive, finite and strictly rising")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinite values")
    z0 = float(z0)
    if not np.isfinite(z0) or z0 <= 0:
        raise ValueError(f"reference impedance {z0} is not a positive value")

    lines = []
    for comment in comments:
        if "\n" in comment or "\r" in comment:
            raise ValueError(f"a comment must be one line: {comment!r}")
        lines.append(f"! {comment}".rstrip())
    lines.append(f"# GHz S RI R {z0:g}")
    for point, matrix in zip(frequency, s):
        for number, entries in enumerate(_entries(matrix)):
            lead = f"{point / 1e9:.9f}" if number == 0 else " " * 4
            values = " ".join(f"{value.real: .9e} {value.imag: .9e}" for value in entries)
            lines.append(f"{lead} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path
