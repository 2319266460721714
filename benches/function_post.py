import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.wave import read_wrdata, settle_time, tone_gain_db  # noqa: E402

TONE_HZ = 1575e6
EN_RISE_S = 20e-9
WINDOW_START_S = 2.0e-6 + EN_RISE_S
WINDOW_PERIODS = 150

run_dir = os.environ.get("SIGNOFF_DIR", ".")
try:
    wave = read_wrdata(os.path.join(run_dir, "function_wave.txt"), ["vout", "vpin"])
    gain = tone_gain_db(wave["time"], wave["vout"], wave["vpin"], TONE_HZ, WINDOW_START_S, WINDOW_PERIODS)
    settle = settle_time(wave["time"], wave["vout"], wave["vpin"], TONE_HZ, EN_RISE_S, gain)
except ValueError as error:
    sys.exit(f"function_post: {error}")

print(f"gain_db = {gain:.4f}")
print(f"settle_ns = {settle * 1e9:.1f}")
