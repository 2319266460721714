import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata  # noqa: E402
from lofnoise.wave import constant_column, settled_current, tone_gain_db  # noqa: E402

TONE_HZ = 1575e6
WINDOW_AFTER_EN_S = 2.0e-6
WINDOW_PERIODS = 32
TONE_LEAD_S = 15e-9  # least lead of the tone before the window, several tank time constants
QUIET_S = 50e-9  # before the tone
SETTLE_PCT = 2.0
DRIFT_PCT = 1.0
COLUMNS = ("vout", "vpin", "pair", "en_rise_s", "tone_start_s")


def figures(wave):
    if not all(np.all(np.isfinite(np.real(wave[name]))) for name in ("time",) + COLUMNS):
        raise ValueError("function_wave.txt holds non-finite values")
    time = np.real(wave["time"])
    en_rise = constant_column(wave, "en_rise_s")
    tone_start = constant_column(wave, "tone_start_s")
    window_start = en_rise + WINDOW_AFTER_EN_S
    if not en_rise + QUIET_S < tone_start <= window_start - TONE_LEAD_S:
        raise ValueError(f"the tone at {tone_start:.4g} s must start after a quiet window and "
                         f"{TONE_LEAD_S * 1e9:.0f} ns before the gain window at {window_start:.4g} s")

    gain = tone_gain_db(time, np.real(wave["vout"]), np.real(wave["vpin"]), TONE_HZ, window_start, WINDOW_PERIODS)
    pair, settled = settled_current(time, np.real(wave["pair"]), tone_start, QUIET_S, SETTLE_PCT, DRIFT_PCT)
    return {"gain_db": gain, "settle_ns": 1e9 * (settled - en_rise), "pair_ma": 1e3 * pair}


def main():
    run_dir = environment("SIGNOFF_DIR")
    values = figures(read_wrdata(os.path.join(run_dir, "function_wave.txt"), list(COLUMNS)))
    print(f"gain_db = {values['gain_db']:.4f}")
    print(f"settle_ns = {values['settle_ns']:.1f}")
    print(f"pair_ma = {values['pair_ma']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"function_post: {error}")
