import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata  # noqa: E402
from lofnoise.spectrum import (FLAT_HIGH_HZ, FLAT_LOW_HZ, GRID_HZ, IF_HZ, LO_HZ, RF_HZ,  # noqa: E402
                               SpectrumError, floor_dbm, phasors, power_dbm)
from lofnoise.wave import constant_column  # noqa: E402

COLUMNS = ("vif", "vport", "isupply", "iref_pin", "en_rise_s", "window_start_s", "window_period_s",
           "lo_start_s", "emf_peak_v", "isupply_stopped", "gate_settle_s")
READ_AFTER_EN_S = 2.0e-6
LO_LEAD_S = 1.0e-6          # least run of the LO before the window, for the IF nodes to settle
FLOOR_SPAN_BINS = 40
# RF tone against the IF it lands on
TONES = {"centre": (RF_HZ, IF_HZ), "low": (FLAT_LOW_HZ, GRID_HZ), "high": (FLAT_HIGH_HZ, 3 * GRID_HZ)}


def figures(wave, vdd):
    for name in ("time",) + COLUMNS:
        if not np.all(np.isfinite(np.real(wave[name]))):
            raise SimulationError(f"lp_function_wave.txt holds non-finite values in {name}")
    time = np.real(wave["time"])
    en_rise = constant_column(wave, "en_rise_s")
    start = constant_column(wave, "window_start_s")
    period = constant_column(wave, "window_period_s")
    lo_start = constant_column(wave, "lo_start_s")
    if abs(start - (en_rise + READ_AFTER_EN_S)) > 1e-12:
        raise SimulationError(f"the window opens at {start:.6g} s, not {READ_AFTER_EN_S * 1e6:g} us after en rises")
    if start - lo_start < LO_LEAD_S:
        raise SimulationError(f"the LO starts {1e9 * (start - lo_start):.0f} ns before the window, "
                              f"less than {1e9 * LO_LEAD_S:.0f} ns")
    if abs(period * GRID_HZ - 1) > 1e-9:
        raise SimulationError(f"the window lasts {period * 1e9:.4f} ns, not one period of {GRID_HZ / 1e6:g} MHz")

    port = phasors(time, wave["vport"], start, period, [rf for rf, _ in TONES.values()] + [LO_HZ])
    intermediate = phasors(time, wave["vif"], start, period, [if_hz for _, if_hz in TONES.values()])
    gains = {name: 20 * np.log10(abs(intermediate[if_hz]) / abs(port[rf])) for name, (rf, if_hz) in TONES.items()}

    inside = (time >= start) & (time < start + period)
    supply = float(np.mean(np.real(wave["isupply"][inside])))
    iref = float(np.mean(np.real(wave["iref_pin"][inside])))
    # the LO buffer's share against the operating point with en high and the LO stopped
    supply_stopped = constant_column(wave, "isupply_stopped")

    leak = power_dbm(port[LO_HZ])
    floor = floor_dbm(time, wave["vport"], start, period, LO_HZ, FLOOR_SPAN_BINS,
                      [LO_HZ] + [rf for rf, _ in TONES.values()])
    return {
        "conversion_gain_db": gains["centre"],
        "gain_low_db": gains["low"],
        "gain_high_db": gains["high"],
        "flatness_db": max(abs(gains["low"] - gains["centre"]), abs(gains["high"] - gains["centre"])),
        "power_mw": 1e3 * vdd * (supply + iref),
        "supply_ma": 1e3 * supply,
        "lo_buffer_mw": 1e3 * vdd * (supply - supply_stopped),
        "lo_leak_dbm": leak,
        "lo_leak_floor_dbm": floor,
        "port_tone_dbm": power_dbm(port[RF_HZ]),
        "gate_settle_us": 1e6 * constant_column(wave, "gate_settle_s"),
    }


def main():
    run_dir = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    wave = read_wrdata(os.path.join(run_dir, "lp_function_wave.txt"), list(COLUMNS))
    for name, value in figures(wave, vdd).items():
        print(f"{name} = {value:.4f}")
    print("the LO leakage floor is the median bin within 40 bins of the LO in the same record")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpectrumError, ValueError) as error:
        sys.exit(f"lp_function_post: {error}")
