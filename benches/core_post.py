import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise import rf  # noqa: E402
from lofnoise.ngspice import SimulationError, read_wrdata  # noqa: E402
from lofnoise.trim import TrimError, trim_match  # noqa: E402

CODES = range(16)  # as swept by benches/core.sp


def single_point(path, name):
    vectors = read_wrdata(path)
    if name not in vectors:
        raise SimulationError(f"{path.name} has no {name}")
    values = np.atleast_1d(vectors[name])
    freq = np.real(np.atleast_1d(vectors["frequency"]))
    if values.size != 1 or abs(freq[0] - rf.CENTRE) > 1.0:
        raise SimulationError(f"{path.name} does not hold one point at 1575 MHz")
    return values[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set, so the deck's output can't be found")
    folder = Path(folder)

    def sweep(code):
        if code not in CODES:
            raise TrimError(f"mc {code} was not swept")
        network = rf.network_from_sp(read_wrdata(folder / f"core_sp_mc{code}.dat"))
        return network.f, rf.sdd11(network)

    match = trim_match(sweep)
    gain = single_point(folder / f"core_gain_mc{match.code}.dat", "gain")
    output_noise = float(np.real(single_point(folder / f"core_noise_mc{match.code}.dat", "onoise_spectrum")))
    # the ports are noiseless, so the output noise is referred to the differential EMF and the
    # source's own 4kT0 100 ohm is added
    nf = rf.noise_figure_db(output_noise / abs(gain), includes_source=False)

    print(f"match_code = {match.code}")
    print(f"resonance_mhz = {match.resonance / 1e6:.2f}")
    print(f"s11_db = {match.s11_db:.3f}")
    print(f"core_gain_db = {20 * np.log10(abs(gain)):.4f}")
    print(f"nf_db = {nf:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, ValueError, OSError) as error:
        print(f"error: core post: {error}", file=sys.stderr)
        sys.exit(1)
