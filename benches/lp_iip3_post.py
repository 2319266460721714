import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata  # noqa: E402
from lofnoise.rf import iip3_dbm  # noqa: E402
from lofnoise.spectrum import GRID_HZ, LO_HZ, RF_HZ, SpectrumError, phasors, power_dbm  # noqa: E402
from lofnoise.wave import constant_column  # noqa: E402

COLUMNS = ("vif", "vport", "window_start_s", "window_period_s", "ptone_dbm")
TONE_1_HZ = RF_HZ
TONE_2_HZ = RF_HZ + GRID_HZ


def if_of(rf_hz):
    return abs(rf_hz - LO_HZ)


def figures(wave):
    time = np.real(wave["time"])
    start = constant_column(wave, "window_start_s")
    period = constant_column(wave, "window_period_s")
    ptone = constant_column(wave, "ptone_dbm")
    products = (2 * TONE_1_HZ - TONE_2_HZ, 2 * TONE_2_HZ - TONE_1_HZ)
    port = phasors(time, wave["vport"], start, period, [TONE_1_HZ, TONE_2_HZ])
    intermediate = phasors(time, wave["vif"], start, period,
                           [if_of(TONE_1_HZ), if_of(TONE_2_HZ)] + [if_of(product) for product in products])
    # per-tone powers at the IF in a common reference, and the available input power of a tone
    fundamental = np.mean([power_dbm(intermediate[if_of(tone)]) for tone in (TONE_1_HZ, TONE_2_HZ)])
    product = max(power_dbm(intermediate[if_of(item)]) for item in products)
    return {
        "iip3_dbm": iip3_dbm(ptone, fundamental, product),
        "im3_dbc": product - fundamental,
        "port_tone_dbm": power_dbm(port[TONE_1_HZ]),
    }


def main():
    run_dir = environment("SIGNOFF_DIR")
    wave = read_wrdata(os.path.join(run_dir, "lp_iip3_wave.txt"), list(COLUMNS))
    for name, value in figures(wave).items():
        print(f"{name} = {value:.4f}")
    print("input intercept against the available power of each tone, from the worse of the two products")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpectrumError, ValueError) as error:
        sys.exit(f"lp_iip3_post: {error}")
