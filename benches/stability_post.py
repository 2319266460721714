import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.ngspice import SimulationError, read_wrdata, record_constant  # noqa: E402
from lofnoise.rf import (CENTRE, Z0, delta_values, differential_and_common, mu_values,  # noqa: E402
                         network_from_sp, renormalized, rollett_k, stability_figures)

# as run by benches/stability.sp
CODES = tuple(range(16))
SOURCE_PADS_FF = (100, 150, 200, 250)
EDGE_CODES = (0, 7, 15)
EDGE_PADS_FF = (100, 250)
PORT_Z0 = np.array([50.0, 50.0, 10e3, 10e3])
SWEEP = (50e6, 10e9)
SUPPLY_WIRE_NH = 1.2        # each of the vdd and vss bond wires
LG_Q = 80                   # at 1575 MHz, as benches/board.spice sets the loss
# Below about 0.5 GHz mu follows the 22 pF DC block, which reflects almost fully at 50 MHz, so the
# margin of the circuit is read above it.
MARGIN_FLOOR_HZ = 0.5e9
MODES = {"dd": "differential", "cc": "common"}


@dataclass(frozen=True)
class Termination:
    about: str
    sense_vdd: float        # vsense over vdd
    lead_nh: float
    lead_ohm: float
    pads: tuple
    codes: tuple


# ISENSE TERMINATIONS
# The lead of the grounded pin is the board's default in benches/board_network.spice.
TERMINATIONS = {
    "ground": Termination("isense grounded", 0, 1e-3, 1e-3, SOURCE_PADS_FF, CODES),
    "open": Termination("isense open", 0, 1e-3, 100e3, EDGE_PADS_FF, EDGE_CODES),
    "sense_short": Termination("sense mode, 10 nH tester lead", 1, 10, 1, EDGE_PADS_FF, EDGE_CODES),
    "sense_long": Termination("sense mode, 20 nH tester lead", 1, 20, 1, EDGE_PADS_FF, EDGE_CODES),
}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set, so the sp output can't be found")
    return Path(folder)


def record_name(termination, pad, code):
    return f"stability_{termination}_pad{pad}_mc{code}.dat"


def close(held, wanted):
    return abs(held - wanted) <= 1e-6 * max(abs(wanted), 1e-9)


def load_network(path, termination, pad, code, supply_nh=SUPPLY_WIRE_NH, lg_q=LG_Q):
    """The record's 4-port with every port referred to 50 ohm, after checking what it was run at."""
    vectors = read_wrdata(path)
    if termination not in TERMINATIONS:
        raise SimulationError(f"{path.name}: no isense termination is called {termination}")
    wanted = TERMINATIONS[termination]
    for name, value, unit in (("vsense_vdd", wanted.sense_vdd, " of vdd"), ("lsense_lead_nh", wanted.lead_nh, " nH"),
                              ("rsense_lead_ohm", wanted.lead_ohm, " ohm")):
        held = record_constant(vectors, name, path)
        if not close(held, value):
            raise SimulationError(f"{path.name} was run with {name} at {held:.6g}{unit}, not {value:g}{unit} "
                                  f"({wanted.about})")
    for name in ("cpad_src_ff", "cpad_src_n_ff"):
        held = record_constant(vectors, name, path)
        if abs(held - pad) > 1e-6 * pad:
            raise SimulationError(f"{path.name} was run with {name} at {held:.6g} fF, not {pad} fF")
    held = record_constant(vectors, "mc_code", path)
    if abs(held - code) > 1e-6:
        raise SimulationError(f"{path.name} was run at match code {held:.6g}, not {code}")
    for name in ("lvdd_nh", "lvss_nh"):
        held = record_constant(vectors, name, path)
        if abs(held - supply_nh) > 1e-6 * supply_nh:
            raise SimulationError(f"{path.name} was run with {name} at {held:.6g} nH, not {supply_nh:g} nH")
    for side in ("p", "n"):
        inductance = record_constant(vectors, f"lg_{side}_nh", path) * 1e-9
        resistance = record_constant(vectors, f"rlg_{side}_ohm", path)
        if resistance <= 0:
            raise SimulationError(f"{path.name}: rlg_{side}_ohm is {resistance:.6g}, not a loss")
        held = 2 * np.pi * CENTRE * inductance / resistance
        if abs(held - lg_q) > 1e-4 * lg_q:
            raise SimulationError(f"{path.name} was run with Lg ({side}) at Q {held:.6g}, not {lg_q:g}")

    network = network_from_sp(vectors, z0=PORT_Z0)
    if network.nports != 4:
        raise SimulationError(f"{path.name} holds a {network.nports}-port, expected 4 ports")
    freq = network.f
    if freq[0] > SWEEP[0] * (1 + 1e-6) or freq[-1] < SWEEP[1] * (1 - 1e-6):
        raise SimulationError(
            f"{path.name} covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {SWEEP[0]:.4g} to {SWEEP[1]:.4g} Hz"
        )
    return renormalized(network, Z0)


def least_above(network, floor_hz=MARGIN_FLOOR_HZ):
    """Least mu above floor_hz, its frequency, and K and |Delta| there."""
    above = network.f > floor_hz
    if not np.any(above):
        raise SimulationError(f"the sweep holds no point above {floor_hz / 1e9:g} GHz")
    mu = np.where(above, mu_values(network), np.inf)
    at = int(np.argmin(mu))
    return {
        "mu": float(mu[at]),
        "mu_hz": float(network.f[at]),
        "k_at_mu": float(rollett_k(network)[at]),
        "delta_at_mu": float(delta_values(network)[at]),
    }


def case_figures(network):
    figures = {}
    for mode, two_port in zip(MODES, differential_and_common(network)):
        figures[mode] = stability_figures(two_port)
        figures[mode]["above"] = least_above(two_port)
    return figures


def least_case(results, above=False):
    """Key of the case with the least mu (above the floor with above=True); the first such case on a tie."""
    if not results:
        raise SimulationError("no stability case was read")
    if above:
        return min(results, key=lambda key: results[key]["above"]["mu"])
    return min(results, key=lambda key: results[key]["mu"])


def table(results):
    columns = ("mu", "mu_hz", "k_at_mu", "delta_at_mu", "k_min", "k_min_hz", "delta_max", "delta_max_hz",
               "s11_max", "s11_max_hz", "s22_max", "s22_max_hz")
    heading = [name.replace("_hz", "_ghz") for name in columns] + ["mu_above_500mhz", "mu_above_500mhz_ghz"]
    lines = ["  ".join(["isense", "mode", "mc", "cpad_src_ff"] + heading)]
    order = list(TERMINATIONS)
    for (termination, mode, pad, code), figures in sorted(results.items(), key=lambda item: (order.index(item[0][0]),
                                                                                             item[0][1:])):
        values = [figures[name] / 1e9 if name.endswith("_hz") else figures[name] for name in columns]
        values += [figures["above"]["mu"], figures["above"]["mu_hz"] / 1e9]
        lines.append("  ".join([f"{termination:11s}", mode, f"{code:2d}", f"{pad:3d}"]
                               + [f"{value:.5g}" for value in values]))
    return lines


def read_cases(folder):
    results = {}
    for termination, held in TERMINATIONS.items():
        for pad in held.pads:
            for code in held.codes:
                network = load_network(folder / record_name(termination, pad, code), termination, pad, code)
                for mode, figures in case_figures(network).items():
                    results[(termination, mode, pad, code)] = figures
    return results


def main():
    results = read_cases(run_dir())

    print("every port renormalised to 50 ohm, mixed mode referred to 100 ohm (dd) and 25 ohm (cc)")
    for line in table(results):
        print(line)

    # Where a mode is nearly unilateral, mu reads about +-1/|S22| and its sign follows
    # 1 - |S11|^2, so the largest |S11| shows a margin that mu does not.
    for mode in MODES:
        cases = {key: value for key, value in results.items() if key[1] == mode}
        print(f"mu_{mode}_min = {results[least_case(cases)]['mu']:.6g}")
        print(f"mu_{mode}_min_above_500mhz = {results[least_case(cases, above=True)]['above']['mu']:.6g}")
        print(f"k_{mode}_min = {min(value['k_min'] for value in cases.values()):.6g}")
        print(f"delta_{mode}_max = {max(value['delta_max'] for value in cases.values()):.6g}")
        print(f"s11_{mode}_max = {max(value['s11_max'] for value in cases.values()):.6g}")

    # PER TERMINATION
    for termination, held in TERMINATIONS.items():
        for mode in MODES:
            cases = {key: value for key, value in results.items() if key[:2] == (termination, mode)}
            worst = least_case(cases)
            _, _, pad, code = worst
            print(f"mu_{mode}_min_{termination} = {results[worst]['mu']:.6g}")
            print(f"mu_{mode}_min_{termination}_ghz = {results[worst]['mu_hz'] / 1e9:.6g}")
            print(f"mu_{mode}_min_{termination}_mc = {code}")
            print(f"mu_{mode}_min_{termination}_cpad_src_ff = {pad}")
            above = results[least_case(cases, above=True)]["above"]
            print(f"mu_{mode}_min_above_500mhz_{termination} = {above['mu']:.6g}")
            print(f"mu_{mode}_min_above_500mhz_{termination}_ghz = {above['mu_hz'] / 1e9:.6g}")
        print(f"{held.about}: {len(held.codes)} codes, source pads {', '.join(str(pad) for pad in held.pads)} fF")

    unstable = sum(1 for value in results.values() if value["mu"] < 1)
    print(f"cases with mu below 1: {unstable} of {len(results)}, at {SUPPLY_WIRE_NH:g} nH supply wires and Lg Q {LG_Q:g}")

    worst = least_case(results)
    termination, mode, pad, code = worst
    figures = results[worst]
    print(
        f"least mu in the {MODES[mode]} mode with {TERMINATIONS[termination].about}, at mc {code}, "
        f"source pads {pad} fF, {figures['mu_hz'] / 1e9:.4g} GHz"
    )
    print(f"mu_min_mc = {code}")
    print(f"mu_min_cpad_src_ff = {pad}")
    print(f"mu_min_ghz = {figures['mu_hz'] / 1e9:.6g}")
    print(f"k_at_mu_min = {figures['k_at_mu']:.6g}")
    print(f"delta_at_mu_min = {figures['delta_at_mu']:.6g}")

    worst = least_case(results, above=True)
    termination, mode, pad, code = worst
    above = results[worst]["above"]
    print(
        f"least mu above {MARGIN_FLOOR_HZ / 1e9:g} GHz in the {MODES[mode]} mode with "
        f"{TERMINATIONS[termination].about}, at mc {code}, source pads {pad} fF, {above['mu_hz'] / 1e9:.4g} GHz"
    )
    print(f"mu_min_above_500mhz_mc = {code}")
    print(f"mu_min_above_500mhz_cpad_src_ff = {pad}")
    print(f"mu_min_above_500mhz_ghz = {above['mu_hz'] / 1e9:.6g}")
    print(f"k_at_mu_min_above_500mhz = {above['k_at_mu']:.6g}")
    print(f"delta_at_mu_min_above_500mhz = {above['delta_at_mu']:.6g}")
    print(f"mu_min_above_500mhz = {above['mu']:.6g}")
    print(f"supply_wire_nh = {SUPPLY_WIRE_NH:g}")
    print(f"lg_q = {LG_Q:g}")
    print(f"mu_min = {figures['mu']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: stability post: {error}", file=sys.stderr)
        sys.exit(1)
