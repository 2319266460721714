import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, read_wrdata, record_constant  # noqa: E402
from lofnoise.rf import iip3_dbm, tone_power_dbm  # noqa: E402

R_SOURCE = 100.0  # differential source of benches/iip3.sp
R_LOAD = 100.0  # reference for tone powers at the mixer gates; it cancels in the referral
MAX_COMPRESSION_DB = 1.0
MIN_FLOOR_MARGIN_DB = 20.0
LEVELS = (-50, -40)  # dBm per tone, as run by benches/iip3.sp
FLOOR_BINS = 10  # half-spacing bins on each side of the tones
FUNDAMENTAL_SLOPE = (0.9, 1.1)
IM3_SLOPE = (2.5, 3.5)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set, so the deck's output can't be found")
    return Path(folder)


def transducer_gain_db(path, frequencies):
    """Available power from the source to tone power at the mixer gates, per frequency."""
    vectors = read_wrdata(path)
    if "frequency" not in vectors or "gain" not in vectors:
        raise SimulationError(f"{path.name} lacks frequency or gain")
    freq = np.real(vectors["frequency"])
    gain = np.asarray(vectors["gain"], dtype=complex)
    result = {}
    for frequency in frequencies:
        match = np.nonzero(np.abs(freq - frequency) < 1.0)[0]
        if match.size != 1:
            raise SimulationError(f"{path.name} has no gain point at {frequency / 1e6:.6g} MHz")
        magnitude = abs(gain[match[0]])
        if not np.isfinite(magnitude) or magnitude <= 0:
            raise SimulationError(f"{path.name}: gain at {frequency / 1e6:.6g} MHz is {magnitude}")
        # open-circuit amplitude A gives A^2/(8 Rs) available and |H A|^2/(2 Rl) delivered
        result[frequency] = 20 * np.log10(magnitude) + 10 * np.log10(4 * R_SOURCE / R_LOAD)
    return result


def settled_window(time, voltage, spacing):
    """The last whole periods of the tone spacing, as uniform samples."""
    steps = np.diff(time)
    if steps.size < 4 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise SimulationError("the transient record is not sampled uniformly")
    step = steps.mean()
    periods = int(np.floor((time[-1] - time[0] + step) * spacing * (1 + 1e-9)))
    if periods < 2:
        raise SimulationError(f"the record holds {periods} periods of the tone spacing, at least 2 are needed")
    count = int(round(periods / spacing / step))
    return time[-count:], voltage[-count:], periods


def two_tone_point(path, gain_path):
    """Tone powers of one record at the mixer gates, and the same referred to the input."""
    vectors = read_wrdata(path)
    if "time" not in vectors or "vdiff" not in vectors:
        raise SimulationError(f"{path.name} lacks time or vdiff")
    p_tone = record_constant(vectors, "ptone_dbm", path)
    f1 = record_constant(vectors, "f1_hz", path)
    f2 = record_constant(vectors, "f2_hz", path)
    if not 0 < f1 < f2:
        raise SimulationError(f"{path.name}: tone frequencies {f1} and {f2} Hz are not in order")
    spacing = f2 - f1
    tones = {"low": 2 * f1 - f2, "f1": f1, "f2": f2, "high": 2 * f2 - f1}

    record_time = np.real(vectors["time"])
    solver_points = record_constant(vectors, "tran_points", path)
    if solver_points != record_time.size:
        raise SimulationError(
            f"{path.name}: the transient took {solver_points:.0f} points where the record holds "
            f"{record_time.size}, so the solver cut its step and the record is interpolated"
        )
    time, vdiff, periods = settled_window(record_time, np.real(vectors["vdiff"]), spacing)
    gain = transducer_gain_db(gain_path, tones.values())
    out = {name: tone_power_dbm(time, vdiff, freq, r_load=R_LOAD) for name, freq in tones.items()}
    referred = {name: out[name] - gain[freq] for name, freq in tones.items()}

    compression = p_tone - (referred["f1"] + referred["f2"]) / 2
    if abs(compression) > MAX_COMPRESSION_DB:
        raise SimulationError(
            f"{path.name}: the fundamentals sit {compression:.2f} dB off the small-signal line, "
            "so the point is not weak enough"
        )

    floor = record_floor_dbm(time, vdiff, f1, spacing)
    margin = min(out["low"], out["high"]) - floor
    if margin < MIN_FLOOR_MARGIN_DB:
        raise SimulationError(
            f"{path.name}: IM3 is within {MIN_FLOOR_MARGIN_DB:.0f} dB of the record floor ({floor:.1f} dBm)"
        )

    return {
        "p_tone": p_tone,
        "out": out,
        "compression": compression,
        "margin": margin,
        "periods": periods,
        "samples": time.size,
        "gain_f1": gain[f1],
        "iip3_low": iip3_dbm(p_tone, referred["f1"], referred["low"]),
        "iip3_high": iip3_dbm(p_tone, referred["f2"], referred["high"]),
    }


def record_floor_dbm(time, voltage, f1, spacing):
    """Largest tone power in the half-spacing bins around the tones, which carry no product of them."""
    offsets = np.arange(-FLOOR_BINS, FLOOR_BINS + 1) + 0.5
    return max(tone_power_dbm(time, voltage, f1 + offset * spacing, r_load=R_LOAD) for offset in offsets)


def slopes(weak, strong):
    """Output slopes in dB per dB of input, fundamentals and IM3 products."""
    step = strong["p_tone"] - weak["p_tone"]
    if step <= 0:
        raise SimulationError("the two-tone levels are not in rising order")
    change = {name: (strong["out"][name] - weak["out"][name]) / step for name in weak["out"]}
    return change


def main():
    folder = run_dir()
    gain_path = folder / "iip3_gain.dat"
    points = [two_tone_point(folder / f"iip3_tran_at{level}.dat", gain_path) for level in LEVELS]
    for level, point in zip(LEVELS, points):
        if abs(point["p_tone"] - level) > 1e-9:
            raise SimulationError(f"iip3_tran_at{level}.dat was run at {point['p_tone']} dBm")

    change = slopes(*points)
    for name in ("f1", "f2"):
        if not FUNDAMENTAL_SLOPE[0] <= change[name] <= FUNDAMENTAL_SLOPE[1]:
            raise SimulationError(f"fundamental {name} rises {change[name]:.2f} dB per dB, so the gain is not linear")
    for name in ("low", "high"):
        if not IM3_SLOPE[0] <= change[name] <= IM3_SLOPE[1]:
            raise SimulationError(
                f"IM3 {name} rises {change[name]:.2f} dB per dB, not near 3, so no intercept can be drawn"
            )

    print(f"gain_f1_db = {points[0]['gain_f1']:.6g}")
    for level, point in zip(LEVELS, points):
        tag = f"{abs(level):.0f}"
        print(f"window of {point['periods']} spacing periods, {point['samples']} samples, at {level} dBm per tone")
        print(f"compression_db_at_m{tag} = {point['compression']:.4g}")
        print(f"im3_low_dbc_at_m{tag} = {point['out']['low'] - point['out']['f1']:.6g}")
        print(f"im3_high_dbc_at_m{tag} = {point['out']['high'] - point['out']['f2']:.6g}")
        print(f"floor_margin_db_at_m{tag} = {point['margin']:.4g}")
        print(f"iip3_low_dbm_at_m{tag} = {point['iip3_low']:.6g}")
        print(f"iip3_high_dbm_at_m{tag} = {point['iip3_high']:.6g}")
    for name in ("f1", "f2", "low", "high"):
        print(f"slope_{name} = {change[name]:.4g}")

    worst = min(min(point["iip3_low"], point["iip3_high"]) for point in points)
    print(f"iip3_dbm = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: iip3 post: {error}", file=sys.stderr)
        sys.exit(1)
