import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import stability_post  # noqa: E402
from crossings import deck_text  # noqa: E402
from lofnoise.corners import kit_root, locked_corners, prepare, run  # noqa: E402
from lofnoise.ngspice import SimulationError, error_lines  # noqa: E402
from views import run_name, trim_codes  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
DECK = ROOT / "benches" / "stability.sp"
RECORD = ROOT / "doc" / "stability.rst"

SUPPLY_WIRES_NH = (0.4, 0.8, 1.2)
LG_QS = (20, 40, 70, 80)
FIXED_CODES = (0, 7, 15)      # 7 is the weakest in the differential mode at ff_cold
PADS_FF = (100, 250)
FLOOR_GHZ = stability_post.MARGIN_FLOOR_HZ / 1e9


@dataclass(frozen=True)
class Grid:
    supply_wires_nh: tuple
    lg_qs: tuple
    terminations: tuple

# The stability bench's own lines that the sweep sets, with how often each must match. The pads and
# codes are set once for the grounded pin and once for the other terminations.
SETTINGS = {
    "lsupply": (re.compile(r"^(alterparam lsupply = ).*$", re.MULTILINE), 1),
    "qlg": (re.compile(r"^(alterparam qlg = ).*$", re.MULTILINE), 1),
    "terminations": (re.compile(r"^(\s*foreach index ).*$", re.MULTILINE), 1),
    "pads": (re.compile(r"^(\s*set pads = \( ).*?( \))$", re.MULTILINE), 2),
    "codes": (re.compile(r"^(\s*set codes = \( ).*?( \))$", re.MULTILINE), 2),
}


def sweep_deck(supply_nh, lg_q, codes, terminations):
    text = DECK.read_text()
    order = list(stability_post.TERMINATIONS)
    values = {"lsupply": f"{supply_nh:g}n", "qlg": f"{lg_q:g}",
              "terminations": " ".join(str(order.index(name) + 1) for name in terminations),
              "pads": " ".join(str(pad) for pad in PADS_FF), "codes": " ".join(str(code) for code in codes)}
    for name, (pattern, expected) in SETTINGS.items():
        text, count = pattern.subn(lambda match: match.group(1) + values[name] + "".join(match.groups()[1:]), text)
        if count != expected:
            raise SimulationError(f"{DECK.relative_to(ROOT)} sets {name} {count} times, expected {expected}")
    return text


# RUNS

def corner_cases(corner, out, combined, jobs, grid):
    """Least mu of every case at one corner:
    (supply, Q, termination, code, pad) -> {mode: (mu, mu_hz, above, above_hz)}."""
    _, trimmed, _ = trim_codes(corner, out / corner.name / "trim", combined)
    codes = tuple(sorted(set(FIXED_CODES) | {trimmed}))

    def one(supply_nh, lg_q):
        folder = out / corner.name / f"l{supply_nh:g}n_q{lg_q:g}"
        environment = prepare(corner, folder, combined)
        cells = Path(environment["SIGNOFF_NETLIST"])
        bench = folder / "stability.sp"
        bench.write_text(sweep_deck(supply_nh, lg_q, codes, grid.terminations))
        deck = folder / "run.sp"
        deck.write_text(deck_text(bench, Path(environment["SIGNOFF_HEADER"]), cells))
        _, lines = run(["ngspice", "-b", str(deck)], folder, environment, "run")
        errors = error_lines(lines)
        if errors:
            raise SimulationError(f"ngspice at {corner.name}, {supply_nh:g} nH, Q {lg_q:g}: " + " | ".join(errors[:3]))
        results = {}
        for termination in grid.terminations:
            for code in codes:
                for pad in PADS_FF:
                    path = folder / stability_post.record_name(termination, pad, code)
                    network = stability_post.load_network(path, termination, pad, code, supply_nh=supply_nh, lg_q=lg_q)
                    figures = stability_post.case_figures(network)
                    results[(supply_nh, lg_q, termination, code, pad)] = {
                        mode: (value["mu"], value["mu_hz"], value["above"]["mu"], value["above"]["mu_hz"])
                        for mode, value in figures.items()
                    }
        return results

    combinations = [(supply_nh, lg_q) for supply_nh in grid.supply_wires_nh for lg_q in grid.lg_qs]
    cases = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for results in pool.map(lambda pair: one(*pair), combinations):
            cases.update(results)
    return trimmed, cases


# RECORD

def least_above(modes):
    mode = min(modes, key=lambda name: modes[name][2])
    return mode, modes[mode][2], modes[mode][3]


def termination_table(corner, cases, trimmed, termination, grid, failures):
    codes = sorted({key[3] for key in cases})
    about = stability_post.TERMINATIONS[termination].about
    lines = [f".. list-table:: {about}", "   :header-rows: 1", "",
             "   * - Supply wires", "     - Lg Q"]
    for code in codes:
        label = f"mc {code}" + (" (trimmed)" if code == trimmed else "")
        lines += [f"     - {label}, {pad} fF" for pad in PADS_FF]
    for supply_nh in grid.supply_wires_nh:
        for lg_q in grid.lg_qs:
            lines += [f"   * - {supply_nh:g} nH", f"     - {lg_q:g}"]
            for code in codes:
                for pad in PADS_FF:
                    mode, mu, hz = least_above(cases[(supply_nh, lg_q, termination, code, pad)])
                    text = f"{mu:.3f}" + (f" ({mode}, {hz / 1e9:.2f} GHz)" if mu < 1.2 else "")
                    lines.append(f"     - {text}")
                    if mu < 1:
                        failures.append(f"{corner}, {about}, {supply_nh:g} nH, Q {lg_q:g}, mc {code}, {pad} fF: "
                                        f"mu {mu:.3f} in the {stability_post.MODES[mode]} mode at {hz / 1e9:.2f} GHz")
    return lines + [""]


def termination_lines(grid):
    lines = []
    for name in grid.terminations:
        held = stability_post.TERMINATIONS[name]
        if held.sense_vdd:
            lines.append(f"- sense mode, the tester holding it at vdd through {held.lead_nh:g} nH and {held.lead_ohm:g} ohm")
        elif held.lead_ohm > 1e3:
            lines.append(f"- in use, the pin open ({held.lead_ohm / 1e3:g} kohm to ground)")
        else:
            lines.append("- in use, the pin tied to the board's ground")
    return lines


def record(outcomes, run_id, seconds, grid, path=RECORD):
    core = "lna_core extracted (C only)"
    wires = ", ".join(f"{value:g}" for value in grid.supply_wires_nh)
    qs = ", ".join(f"{value:g}" for value in grid.lg_qs)
    lines = [
        "Stability over the board",
        "========================",
        "",
        f"Generated by ``benches/stability_sweep.py`` (``make stability-sweep``), run {run_id}, in {seconds:.0f} s.",
        f"Core: {core}. The other cells are schematic.",
        "",
        "Each case is the stability bench (benches/stability.sp) with its supply bond wires (each of vdd",
        "and vss), Lg's Q, isense termination and match code set as listed, source pads of 100 and 250 fF,",
        "and 0.5 ohm of gate and source wiring per side. The trimmed code of each corner is the one that",
        "the trim bench picks on the transistors with the nominal board. Each cell gives the least mu of",
        f"both modes above {FLOOR_GHZ:g} GHz, with the mode and frequency where it is below 1.2. Below",
        f"{FLOOR_GHZ:g} GHz mu follows the 22 pF DC block and reads about 1.01 at 50 MHz in every case.",
        "",
        f"The supply wires are {wires} nH and Lg's Q is {qs}. The isense pin has its 250 fF pad and 1 nH",
        "bond wire in every case, and is terminated as follows:",
        "",
        *termination_lines(grid),
        "",
        f"The stability bench in CI runs every code with four source pads at {stability_post.SUPPLY_WIRE_NH:g} nH",
        f"and Q {stability_post.LG_Q:g} with the pin grounded, and mc "
        f"{', '.join(str(code) for code in stability_post.EDGE_CODES[:-1])} and {stability_post.EDGE_CODES[-1]} "
        f"at {' and '.join(str(pad) for pad in stability_post.EDGE_PADS_FF)} fF in the other terminations.",
        "",
    ]
    failures = []
    for corner, outcome in outcomes.items():
        lines += [corner, "-" * len(corner), ""]
        if isinstance(outcome, str):
            lines += [f"The run failed: {outcome}", ""]
            failures.append(f"{corner}: the run failed")
            continue
        trimmed, cases = outcome
        lowest = min(min(modes[mode][0] for mode in modes) for modes in cases.values())
        lines += [f"Trimmed match code {trimmed}. Least mu over the whole sweep, 0.05 GHz included: {lowest:.4f}.", ""]
        for termination in grid.terminations:
            lines += termination_table(corner, cases, trimmed, termination, grid, failures)
    lines += ["Cases below 1", "-------------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    Path(path).write_text("\n".join(lines) + "\n")
    return failures


def main(argv=None):
    corners = locked_corners(LIMITS)
    parser = argparse.ArgumentParser(description="The stability bench over the supply bond wires, Lg's Q and the "
                                                 "isense terminations")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in corners])
    parser.add_argument("--supply-wire", type=float, action="append", choices=SUPPLY_WIRES_NH,
                        help="supply bond wire in nH (default: all)")
    parser.add_argument("--lg-q", type=float, action="append", choices=LG_QS, help="Q of Lg (default: all)")
    parser.add_argument("--termination", action="append", choices=list(stability_post.TERMINATIONS),
                        help="isense termination (default: all)")
    parser.add_argument("--record", default=str(RECORD), help="the reStructuredText record to write")
    parser.add_argument("--out", default=str(ROOT / "build" / "stability_sweep"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
    grid = Grid(
        supply_wires_nh=tuple(value for value in SUPPLY_WIRES_NH if not args.supply_wire or value in args.supply_wire),
        lg_qs=tuple(value for value in LG_QS if not args.lg_q or value in args.lg_q),
        terminations=tuple(name for name in stability_post.TERMINATIONS
                           if not args.termination or name in args.termination),
    )
    out = Path(args.out).resolve()
    combined = kit_root()
    run_id = run_name()
    start = time.monotonic()
    outcomes = {}
    for corner in chosen:
        try:
            outcomes[corner.name] = corner_cases(corner, out, combined, args.jobs, grid)
        except (SimulationError, ValueError, OSError) as error:
            outcomes[corner.name] = str(error)
        print(f"{corner.name}: {'failed, ' + outcomes[corner.name] if isinstance(outcomes[corner.name], str) else 'done'}"
              f" after {time.monotonic() - start:.0f} s", flush=True)
    failures = record(outcomes, run_id, time.monotonic() - start, grid, args.record)
    print(f"stability sweep: {len(failures)} cases below 1 or failed runs, recorded in {args.record}")
    return 1 if any("the run failed" in failure for failure in failures) else 0


if __name__ == "__main__":
    sys.exit(main())
