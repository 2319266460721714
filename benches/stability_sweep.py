import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
CORE_SCHEMATIC = ROOT / "spice" / "lna_core.spice"
RECORD = ROOT / "doc" / "stability.rst"

SUPPLY_WIRES_NH = (0.4, 0.8, 1.2)
LG_QS = (20, 40, 70, 80)
FIXED_CODES = (0, 7, 15)      # 7 is the weakest in the differential mode at ff_cold
PADS_FF = (100, 250)
FLOOR_GHZ = stability_post.MARGIN_FLOOR_HZ / 1e9

# The stability bench's own lines that the sweep sets; each must match exactly once.
SETTINGS = {
    "lsupply": re.compile(r"^(alterparam lsupply = ).*$", re.MULTILINE),
    "qlg": re.compile(r"^(alterparam qlg = ).*$", re.MULTILINE),
    "pads": re.compile(r"^(\s*foreach pad ).*$", re.MULTILINE),
    "codes": re.compile(r"^(\s*foreach code ).*$", re.MULTILINE),
}


def sweep_deck(supply_nh, lg_q, codes):
    text = DECK.read_text()
    values = {"lsupply": f"{supply_nh:g}n", "qlg": f"{lg_q:g}",
              "pads": " ".join(str(pad) for pad in PADS_FF), "codes": " ".join(str(code) for code in codes)}
    for name, pattern in SETTINGS.items():
        text, count = pattern.subn(lambda match: match.group(1) + values[name], text)
        if count != 1:
            raise SimulationError(f"{DECK.relative_to(ROOT)} sets {name} {count} times, expected once")
    return text


# SOURCE DAMPING STAND-IN
# Until the drawn core carries the source damping MIM of the schematic, --schematic-source-damping
# gives the extracted core's MIMs the schematic's size, so the sweep can show the mended die.
SCHEMATIC_MIM = re.compile(r"^xcsn([pn]) sn_\1 vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", re.MULTILINE)
EXTRACTED_MIM = re.compile(r"^(X\S+ sn_([pn]) vss sky130_fd_pr__cap_mim_m3_1) l=(\S+) w=(\S+)$", re.MULTILINE)


def schematic_source_damping(cells_path):
    sizes = {side: (width, length) for side, width, length in SCHEMATIC_MIM.findall(CORE_SCHEMATIC.read_text())}
    if set(sizes) != {"p", "n"}:
        raise SimulationError(f"{CORE_SCHEMATIC.relative_to(ROOT)} lacks xcsnp or xcsnn")
    cells = cells_path.read_text()
    found = EXTRACTED_MIM.findall(cells)
    if sorted(match[1] for match in found) != ["n", "p"]:
        raise SimulationError(f"{cells_path} holds {len(found)} source damping MIMs, expected one a side")
    if all((match[3], match[2]) == sizes[match[1]] for match in found):
        raise SimulationError("the extracted core already has the schematic's source damping MIMs")

    def resized(match):
        width, length = sizes[match.group(2)]
        return f"{match.group(1)} l={length} w={width}"

    cells_path.write_text(EXTRACTED_MIM.sub(resized, cells))


# RUNS

def corner_cases(corner, out, combined, resize_damping, jobs):
    """Least mu of every case at one corner: (supply, Q, code, pad) -> {mode: (mu, mu_hz, above, above_hz)}."""
    _, trimmed, _ = trim_codes(corner, out / corner.name / "trim", combined)
    codes = tuple(sorted(set(FIXED_CODES) | {trimmed}))

    def one(supply_nh, lg_q):
        folder = out / corner.name / f"l{supply_nh:g}n_q{lg_q:g}"
        environment = prepare(corner, folder, combined)
        cells = Path(environment["SIGNOFF_NETLIST"])
        if resize_damping:
            schematic_source_damping(cells)
        bench = folder / "stability.sp"
        bench.write_text(sweep_deck(supply_nh, lg_q, codes))
        deck = folder / "run.sp"
        deck.write_text(deck_text(bench, Path(environment["SIGNOFF_HEADER"]), cells))
        _, lines = run(["ngspice", "-b", str(deck)], folder, environment, "run")
        errors = error_lines(lines)
        if errors:
            raise SimulationError(f"ngspice at {corner.name}, {supply_nh:g} nH, Q {lg_q:g}: " + " | ".join(errors[:3]))
        results = {}
        for code in codes:
            for pad in PADS_FF:
                network = stability_post.load_network(folder / stability_post.record_name(pad, code), pad, code,
                                                      supply_nh=supply_nh, lg_q=lg_q)
                figures = stability_post.case_figures(network)
                results[(supply_nh, lg_q, code, pad)] = {
                    mode: (value["mu"], value["mu_hz"], value["above"]["mu"], value["above"]["mu_hz"])
                    for mode, value in figures.items()
                }
        return results

    combinations = [(supply_nh, lg_q) for supply_nh in SUPPLY_WIRES_NH for lg_q in LG_QS]
    cases = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for results in pool.map(lambda pair: one(*pair), combinations):
            cases.update(results)
    return trimmed, cases


# RECORD

def least_above(modes):
    mode = min(modes, key=lambda name: modes[name][2])
    return mode, modes[mode][2], modes[mode][3]


def record(outcomes, run_id, seconds, resize_damping):
    core = ("lna_core extracted (C only), with its source damping MIMs (xcsnp, xcsnn) given the size that "
            "spice/lna_core.spice holds, because the drawn core does not carry it yet"
            if resize_damping else "lna_core extracted (C only)")
    lines = [
        "Stability over the board",
        "========================",
        "",
        f"Generated by ``benches/stability_sweep.py`` (``make stability-sweep``), run {run_id}, in {seconds:.0f} s.",
        f"Core: {core}. The other cells are schematic.",
        "",
        "Each case is the stability bench (benches/stability.sp) with its supply bond wires (each of vdd",
        "and vss), Lg's Q and match code set as listed, source pads of 100 and 250 fF, and 0.5 ohm of",
        "gate and source wiring per side. The trimmed code of each corner is the one that the trim bench",
        "picks on the transistors with the nominal board. Each cell gives the least mu of both modes",
        f"above {FLOOR_GHZ:g} GHz, with the mode and frequency where it is below 1.2. Below {FLOOR_GHZ:g} GHz",
        "mu follows the 22 pF DC block and reads about 1.01 at 50 MHz in every case. The stability",
        f"bench in CI runs every code with four source pads at {stability_post.SUPPLY_WIRE_NH:g} nH and "
        f"Q {stability_post.LG_Q:g}.",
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
        codes = sorted({key[2] for key in cases})
        lowest = min(min(modes[mode][0] for mode in modes) for modes in cases.values())
        lines += [f"Trimmed match code {trimmed}. Least mu over the whole sweep, 0.05 GHz included: {lowest:.4f}.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Supply wires", "     - Lg Q"]
        for code in codes:
            label = f"mc {code}" + (" (trimmed)" if code == trimmed else "")
            lines += [f"     - {label}, {pad} fF" for pad in PADS_FF]
        for supply_nh in SUPPLY_WIRES_NH:
            for lg_q in LG_QS:
                lines += [f"   * - {supply_nh:g} nH", f"     - {lg_q:g}"]
                for code in codes:
                    for pad in PADS_FF:
                        mode, mu, hz = least_above(cases[(supply_nh, lg_q, code, pad)])
                        text = f"{mu:.3f}" + (f" ({mode}, {hz / 1e9:.2f} GHz)" if mu < 1.2 else "")
                        lines.append(f"     - {text}")
                        if mu < 1:
                            failures.append(f"{corner}, {supply_nh:g} nH, Q {lg_q:g}, mc {code}, {pad} fF: "
                                            f"mu {mu:.3f} in the {stability_post.MODES[mode]} mode at {hz / 1e9:.2f} GHz")
        lines.append("")
    lines += ["Cases below 1", "-------------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    RECORD.write_text("\n".join(lines) + "\n")
    return failures


def main(argv=None):
    corners = locked_corners(LIMITS)
    parser = argparse.ArgumentParser(description="The stability bench over the supply bond wires and Lg's Q")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in corners])
    parser.add_argument("--out", default=str(ROOT / "build" / "stability_sweep"))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--schematic-source-damping", action="store_true",
                        help="give the extracted core's source damping MIMs the schematic's size")
    args = parser.parse_args(argv)
    chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
    out = Path(args.out).resolve()
    combined = kit_root()
    run_id = run_name()
    start = time.monotonic()
    outcomes = {}
    for corner in chosen:
        try:
            outcomes[corner.name] = corner_cases(corner, out, combined, args.schematic_source_damping, args.jobs)
        except (SimulationError, ValueError, OSError) as error:
            outcomes[corner.name] = str(error)
        print(f"{corner.name}: {'failed, ' + outcomes[corner.name] if isinstance(outcomes[corner.name], str) else 'done'}"
              f" after {time.monotonic() - start:.0f} s", flush=True)
    failures = record(outcomes, run_id, time.monotonic() - start, args.schematic_source_damping)
    print(f"stability sweep: {len(failures)} cases below 1 or failed runs, recorded in {RECORD.relative_to(ROOT)}")
    return 1 if any("the run failed" in failure for failure in failures) else 0


if __name__ == "__main__":
    sys.exit(main())
