import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata  # noqa: E402
from lofnoise.wave import constant_column, settled_current, tone_gain_db  # noqa: E402

TONE_HZ = 1575e6
FINAL_WINDOW_S = 0.5e-6  # before the tone starts
FINAL_DRIFT_PCT = 0.5
SETTLE_PCT = 2.0
WINDOW_DELAY_S = 20e-9  # about ten time constants of the load tank
WINDOW_PERIODS = 32
COLUMNS = ("vout", "vpin", "pair", "iref_pin", "vdd_pin", "vdd_tester", "iref_v", "ramp_end_s", "tone_start_s")


def constant(vectors, name):
    try:
        return constant_column(vectors, name)
    except ValueError as error:
        raise SimulationError(f"powerup_wave.txt: {error}") from None


def read_record(path):
    wave = read_wrdata(path)
    missing = [name for name in ("time",) + COLUMNS if name not in wave]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    record = {name: np.real(wave[name]) for name in ("time",) + COLUMNS}
    if not all(np.all(np.isfinite(values)) for values in record.values()):
        raise SimulationError(f"{path.name} holds non-finite values")
    if np.any(np.diff(record["time"]) <= 0):
        raise SimulationError(f"{path.name}: time does not rise")
    return record


def figures(record, iref):
    time = record["time"]
    ramp_end = constant(record, "ramp_end_s")
    tone_start = constant(record, "tone_start_s")
    if not 0 < ramp_end < tone_start - FINAL_WINDOW_S:
        raise SimulationError(f"the tone at {tone_start:.3g} s leaves no quiet window after the ramp to {ramp_end:.3g} s")
    window_start = tone_start + WINDOW_DELAY_S
    if time[-1] < window_start + WINDOW_PERIODS / TONE_HZ:
        raise SimulationError(f"the record ends at {time[-1]:.4g} s, before the gain window closes")

    pair = record["pair"]
    try:
        final, settled_at = settled_current(time, pair, tone_start, FINAL_WINDOW_S, SETTLE_PCT, FINAL_DRIFT_PCT)
    except ValueError as error:
        raise SimulationError(f"pair current after the ramp: {error}") from None
    quiet = (time >= tone_start - FINAL_WINDOW_S) & (time < tone_start)
    at_ramp_end = float(np.interp(ramp_end, time, pair))

    return {
        "pair_ma": 1e3 * final,
        "pair_settle_us": 1e6 * settled_at,
        "pair_at_ramp_end_pct": 100 * (at_ramp_end - final) / final,
        "iref_pin_max_v": float(np.max(record["iref_v"])),
        "iref_over_vdd_mv": 1e3 * float(np.max(record["iref_v"] - record["vdd_pin"])),
        "iref_over_tester_mv": 1e3 * float(np.max(record["iref_v"] - record["vdd_tester"])),
        "iref_pin_error_pct": 100 * (float(np.mean(record["iref_pin"][quiet])) - iref) / iref,
        "vdd_v": float(np.mean(record["vdd_pin"][quiet])),
        "ramp_us": 1e6 * ramp_end,
        "gain_db": tone_gain_db(time, record["vout"], record["vpin"], TONE_HZ, window_start, WINDOW_PERIODS),
    }


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    iref = float(environment("SIGNOFF_IREF"))
    if not iref > 0:
        raise SimulationError(f"SIGNOFF_IREF is {iref}")
    values = figures(read_record(folder / "powerup_wave.txt"), iref)
    print(f"ramp_us = {values['ramp_us']:.4g}")
    print(f"vdd_v = {values['vdd_v']:.4f}")
    print(f"pair_ma = {values['pair_ma']:.4f}")
    print(f"pair_settle_us = {values['pair_settle_us']:.3f}")
    print(f"pair_at_ramp_end_pct = {values['pair_at_ramp_end_pct']:.3f}")
    print(f"iref_pin_error_pct = {values['iref_pin_error_pct']:.3f}")
    print(f"iref_pin_max_v = {values['iref_pin_max_v']:.4f}")
    print(f"iref_over_vdd_mv = {values['iref_over_vdd_mv']:.4g}")
    print(f"iref_over_tester_mv = {values['iref_over_tester_mv']:.4g}")
    print(f"gain_db = {values['gain_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: powerup post: {error}", file=sys.stderr)
        sys.exit(1)
