import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, read_wrdata  # noqa: E402
from lofnoise.rf import differential_and_common, mu_values, network_from_sp  # noqa: E402

CODES = (0, 15)
PORT_Z0 = np.array([50.0, 50.0, 10e3, 10e3])  # as in benches/stability.sp
SWEEP = (50e6, 10e9)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set, so the sp output can't be found")
    return Path(folder)


def load_network(path):
    vectors = read_wrdata(path)
    network = network_from_sp(vectors, z0=PORT_Z0)
    if network.nports != 4:
        raise SimulationError(f"{path.name} holds a {network.nports}-port, expected 4 ports")
    freq = network.f
    if freq[0] > SWEEP[0] * (1 + 1e-6) or freq[-1] < SWEEP[1] * (1 - 1e-6):
        raise SimulationError(
            f"{path.name} covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {SWEEP[0]:.4g} to {SWEEP[1]:.4g} Hz"
        )
    return network


def least_mu(network):
    mu = mu_values(network)
    index = int(np.argmin(mu))
    return float(mu[index]), float(network.f[index])


def main():
    folder = run_dir()
    results = {}
    for code in CODES:
        network = load_network(folder / f"stability_mc{code}.dat")
        differential, common = differential_and_common(network)
        results[f"dd_mc{code}"] = least_mu(differential)
        results[f"cc_mc{code}"] = least_mu(common)

    for case, (mu, freq) in results.items():
        print(f"mu_{case} = {mu:.6g}")
        print(f"least mu of {case} at {freq / 1e9:.4g} GHz")

    worst = min(results, key=lambda case: results[case][0])
    print(f"least mu over all cases in {worst}")
    print(f"mu_min = {results[worst][0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: stability post: {error}", file=sys.stderr)
        sys.exit(1)
