import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, read_wrdata  # noqa: E402
from lofnoise.wave import settle_time, tone_gain_db  # noqa: E402

TONE_HZ = 1575e6
EN_RISE_S = 20e-9
WINDOW_START_S = 2.0e-6 + EN_RISE_S
WINDOW_PERIODS = 150

run_dir = os.environ.get("SIGNOFF_DIR")
if not run_dir:
    sys.exit("function_post: SIGNOFF_DIR is not set, so the transient record can't be found")
try:
    wave = read_wrdata(os.path.join(run_dir, "function_wave.txt"), ["vout", "vpin"])
    if not all(np.all(np.isfinite(wave[name])) for name in ("time", "vout", "vpin")):
        raise ValueError("function_wave.txt holds non-finite values")
    gain = tone_gain_db(wave["time"], wave["vout"], wave["vpin"], TONE_HZ, WINDOW_START_S, WINDOW_PERIODS)
    settle = settle_time(wave["time"], wave["vout"], wave["vpin"], TONE_HZ, EN_RISE_S, gain)
except (SimulationError, ValueError) as error:
    sys.exit(f"function_post: {error}")

print(f"gain_db = {gain:.4f}")
print(f"settle_ns = {settle * 1e9:.1f}")
