import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, environment, read_wrdata, record_constant  # noqa: E402
from lofnoise.rf import Z0, network_from_sp, renormalized, stability_figures  # noqa: E402
from lofnoise.spectrum import RF_HZ  # noqa: E402

# as run by benches/lp_stability.sp
STATES = {"off": (0, 0), "p_on": (1, 0), "n_on": (0, 1)}
CODES = (0, 15)
PORT_Z0 = np.array([50.0, 10e3])
SWEEP = (50e6, 10e9)
SUPPLY_WIRE_NH = 1.2
LG_Q = 80


def load_network(path, state, code):
    vectors = read_wrdata(path)
    held = (record_constant(vectors, "hold_p_vdd", path), record_constant(vectors, "hold_n_vdd", path))
    if any(abs(value - wanted) > 1e-6 for value, wanted in zip(held, STATES[state])):
        raise SimulationError(f"{path.name} was run with the LO inputs at {held} of vdd, not {STATES[state]}")
    if abs(record_constant(vectors, "mc_code", path) - code) > 1e-6:
        raise SimulationError(f"{path.name} was run at another match code")
    for name in ("lvdd_nh", "lvss_nh"):
        if abs(record_constant(vectors, name, path) - SUPPLY_WIRE_NH) > 1e-6:
            raise SimulationError(f"{path.name} was run with {name} off {SUPPLY_WIRE_NH} nH")
    q = 2 * np.pi * RF_HZ * record_constant(vectors, "lg_nh", path) * 1e-9 / record_constant(vectors, "rlg_ohm", path)
    if abs(q - LG_Q) > 1e-3 * LG_Q:
        raise SimulationError(f"{path.name} was run with Lg at Q {q:.4g}, not {LG_Q}")
    network = network_from_sp(vectors, z0=PORT_Z0)
    if network.nports != 2:
        raise SimulationError(f"{path.name} holds a {network.nports}-port, expected 2 ports")
    if network.f[0] > SWEEP[0] * (1 + 1e-6) or network.f[-1] < SWEEP[1] * (1 - 1e-6):
        raise SimulationError(f"{path.name} does not cover {SWEEP[0]:.4g} to {SWEEP[1]:.4g} Hz")
    return renormalized(network, Z0)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    results = {}
    for state in STATES:
        for code in CODES:
            network = load_network(folder / f"lp_stability_{state}_mc{code}.dat", state, code)
            results[(state, code)] = stability_figures(network)

    print("both ports renormalised to 50 ohm, line to ld")
    print("switches  mc  mu_min  mu_ghz  k_min  delta_max")
    for (state, code), figures in results.items():
        print(f"{state:8s}  {code:2d}  {figures['mu']:.5g}  {figures['mu_hz'] / 1e9:.4g}  "
              f"{figures['k_min']:.5g}  {figures['delta_max']:.5g}")
    for state in STATES:
        print(f"mu_min_{state} = {min(results[(state, code)]['mu'] for code in CODES):.6g}")
    worst = min(results, key=lambda key: results[key]["mu"])
    print(f"least mu with switches {worst[0]}, mc {worst[1]}, at {results[worst]['mu_hz'] / 1e9:.4g} GHz")
    print(f"supply_wire_nh = {SUPPLY_WIRE_NH:g}")
    print(f"lg_q = {LG_Q:g}")
    print(f"mu_min = {results[worst]['mu']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"lp_stability_post: {error}")
