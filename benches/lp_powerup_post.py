import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata  # noqa: E402
from lofnoise.spectrum import IF_HZ, RF_HZ, SpectrumError, phasors  # noqa: E402
from lofnoise.wave import constant_column  # noqa: E402

COLUMNS = ("vif", "vport", "vdd_pin", "isupply", "ramp_end_s", "window_start_s", "window_period_s", "emf_peak_v")
READ_AFTER_RAMP_S = 2.0e-6
SUPPLY_DRIFT_PCT = 2.0      # between the window's two halves


def figures(wave, vdd):
    for name in ("time",) + COLUMNS:
        if not np.all(np.isfinite(np.real(wave[name]))):
            raise SimulationError(f"lp_powerup_wave.txt holds non-finite values in {name}")
    time = np.real(wave["time"])
    ramp_end = constant_column(wave, "ramp_end_s")
    start = constant_column(wave, "window_start_s")
    period = constant_column(wave, "window_period_s")
    if start - ramp_end < READ_AFTER_RAMP_S - 1e-12:
        raise SimulationError(f"the window opens {1e6 * (start - ramp_end):.3g} us after the ramp, "
                              f"less than {READ_AFTER_RAMP_S * 1e6:g} us")
    if abs(period * IF_HZ - 1) > 1e-9:
        raise SimulationError(f"the window lasts {period * 1e9:.4f} ns, not one IF period")

    port = phasors(time, wave["vport"], start, period, [RF_HZ])[RF_HZ]
    intermediate = phasors(time, wave["vif"], start, period, [IF_HZ])[IF_HZ]

    # the supply current must have settled: the window's two halves against each other
    inside = (time >= start) & (time < start + period)
    first = inside & (time < start + period / 2)
    second = inside & (time >= start + period / 2)
    supply = float(np.mean(np.real(wave["isupply"][inside])))
    drift = 100 * abs(np.mean(np.real(wave["isupply"][second])) - np.mean(np.real(wave["isupply"][first]))) / supply
    vdd_pin = float(np.mean(np.real(wave["vdd_pin"][inside])))
    if vdd_pin < 0.9 * vdd:
        raise SimulationError(f"the die's vdd reads {vdd_pin:.3f} V in the window, below 90% of {vdd} V")
    return {
        "conversion_gain_db": 20 * np.log10(abs(intermediate) / abs(port)),
        "supply_ma": 1e3 * supply,
        "supply_drift_pct": drift,
    }


def main():
    run_dir = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    wave = read_wrdata(os.path.join(run_dir, "lp_powerup_wave.txt"), list(COLUMNS))
    values = figures(wave, vdd)
    if values["supply_drift_pct"] > SUPPLY_DRIFT_PCT:
        raise SimulationError(f"the supply current still moves {values['supply_drift_pct']:.2f}% between the "
                              "window's halves, so the macro has not settled")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpectrumError, ValueError) as error:
        sys.exit(f"lp_powerup_post: {error}")
