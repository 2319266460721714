import argparse
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise.corners import CELLS, Corner, kit_root, prepare, run  # noqa: E402
from lofnoise.ngspice import SimulationError, error_lines, printed_values  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
CORE_LIMITS = ROOT / "signoff" / "lna_core.limits.toml"
RECORD = ROOT / "doc" / "crossings.rst"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Crossing(Corner):
    about: str


# The locked corners pair slow devices with high passives and low supply, and fast devices with low
# passives and high supply. These are the combinations that the ranges allow and the corners miss.
# iref follows the res corner, as in the locked corners.
CROSSINGS = (
    Crossing("slow_cold_high_supply", "ss", 1.98, -40, "high", 88e-6, "slow devices and passives, -40 C, 1.98 V"),
    Crossing("fast_hot_low_supply", "ff", 1.62, 85, "low", 117e-6, "fast devices and passives, 85 C, 1.62 V"),
    Crossing("slow_devices_low_passives", "ss", 1.62, -40, "low", 117e-6, "slow devices, low res and cap, -40 C, 1.62 V"),
    Crossing("fast_devices_high_passives", "ff", 1.98, -40, "high", 88e-6, "fast devices, high res and cap, -40 C, 1.98 V"),
)


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    deck: str = ""
    post: str = ""
    command: str = ""
    figures: tuple = ()


# each block's shortest bench; the tank and the decap have none of their own, so the trim and
# stability benches of the whole macro stand for them
BENCHES = (
    Bench("core", "lna_core", deck="benches/core.sp", post="benches/core_post.py", figures=("nf_db", "match_code")),
    Bench("bias_dc", "lna_bias", deck="benches/blocks/bias_dc.sp",
          figures=("dac_ratio_min", "dac_ratio_max", "node_change_max_pct", "off_supply_max_na")),
    Bench("buffer_ac", "lna_buffer", deck="benches/blocks/buffer_ac.sp",
          figures=("buffer_gain_db", "mixer_gain_db", "input_cap_ff", "tail_ma")),
    Bench("trim", "lofnoise_lna, lna_tank", command="benches/trim.py",
          figures=("bias_code", "match_code", "trim_accepted", "gain_db", "flatness_db", "nf_db", "s11_db",
                   "code_margin", "code_margin_extremes", "bias_error_pct", "power_mw")),
    Bench("stability", "lofnoise_lna, lna_decap", deck="benches/stability.sp", post="benches/stability_post.py",
          figures=("mu_min",)),
    Bench("headroom", "lofnoise_lna", command="benches/headroom.py", figures=("vds_margin_mv",)),
)


# RUNS

def deck_text(path, header_path, cells_path):
    """The bench deck as the sign-off tool runs it: title, header, cells, then the deck's own lines."""
    try:
        lines = (ROOT / path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise SimulationError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(2))
            target = target if target.is_absolute() else ROOT / target
            # the cells come from the run's own netlist, as the sign-off tool drops a deck's copies
            if target.parent == ROOT / "spice" and target.stem in CELLS:
                continue
            line = f"{match.group(1)}{target}"
        body.append(line)
    return "\n".join([lines[0], f".include {header_path}", f".include {cells_path}", *body]) + "\n"


def run_bench(bench, crossing, folder, combined):
    environment = prepare(crossing, folder, combined)
    header_path = Path(environment["SIGNOFF_HEADER"])
    cells_path = Path(environment["SIGNOFF_NETLIST"])

    values = {}
    if bench.command:
        stdout, _ = run([PYTHON, str(ROOT / bench.command)], folder, environment, "command", cwd=ROOT)
        values.update(printed_values(stdout))
    else:
        deck = folder / "run.sp"
        deck.write_text(deck_text(bench.deck, header_path, cells_path))
        stdout, lines = run(["ngspice", "-b", str(deck)], folder, environment, "run")
        errors = error_lines(lines)
        if errors:
            raise SimulationError("ngspice reported " + " | ".join(errors[:3]))
        values.update(printed_values(stdout))
        if bench.post:
            stdout, _ = run([PYTHON, str(ROOT / bench.post)], folder, environment, "post", cwd=ROOT)
            values.update(printed_values(stdout))
    if not values:
        raise SimulationError("the bench printed no figure")
    return values


# RECORD

def limits(crossing):
    """figure -> rows that hold at this crossing: every row at every corner, and a row of named
    corners where the crossing has one of their devices, supply and temperature (headroom, slow and
    cold at 1.62 V, whatever the passives)."""
    rows = {}
    for path in (LIMITS, CORE_LIMITS):
        locked = tomllib.loads(path.read_text())
        corners = {corner["name"]: corner for corner in locked.get("corner", [])}
        for spec in locked.get("spec", []):
            if spec.get("samples"):
                continue
            named = [corners[name] for name in spec.get("corners", [])]
            if named and not any(corner["process"] == crossing.process and corner["vdd"] == crossing.vdd
                                 and corner["temp"] == crossing.temp for corner in named):
                continue
            rows.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max"), spec.get("stretch", False)))
    return rows


def verdict(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def record(results, seconds):
    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``benches/crossings.py`` (``make crossings``) from one run of each block's",
        "shortest bench at each crossing below, with lna_core extracted (``signoff extract``) and the",
        "other leaves schematic. The header of each run is the sign-off tool's corner header with the",
        "process, passives, temperature, supply and iref set as listed.",
        f"The whole run took {seconds:.0f} s.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Devices",
        "     - Passives",
        "     - Temperature",
        "     - Supply",
        "     - iref",
    ]
    for crossing in CROSSINGS:
        lines += [f"   * - {crossing.name}", f"     - {crossing.process}", f"     - {crossing.passives}",
                  f"     - {crossing.temp:g} C", f"     - {crossing.vdd:g} V", f"     - {crossing.iref * 1e6:g} uA"]
    misses = []
    for crossing in CROSSINGS:
        rows = limits(crossing)
        lines += ["", crossing.name, "-" * len(crossing.name), "", crossing.about + ".", ""]
        for bench in BENCHES:
            outcome = results[(crossing.name, bench.name)]
            lines.append(f"- ``{bench.name}`` ({bench.block}):")
            if isinstance(outcome, str):
                lines.append(f"  the run failed, {outcome}")
                misses.append(f"{crossing.name}, {bench.name}: the run failed")
                continue
            parts = []
            chosen = bench.figures or tuple(outcome)
            absent = [figure for figure in chosen if figure not in outcome]
            if absent:
                lines.append(f"  the bench printed no {', '.join(absent)}")
                misses.append(f"{crossing.name}, {bench.name}: no {', '.join(absent)}")
            if bench.name == "headroom" and "vds_margin_mv" in outcome:
                least = min((value, figure) for figure, value in outcome.items() if figure != "vds_margin_mv")
                parts.append(f"least device {least[1].removesuffix('_margin_mv')}")
            for figure in chosen:
                if figure not in outcome:
                    continue
                value = outcome[figure]
                text = f"{figure} {value:.4g}"
                for row, low, high, stretch in rows.get(f"{bench.name}.{figure}", []):
                    met = verdict(value, low, high)
                    kind = "stretch row" if stretch else "row"
                    text += f" ({kind} {row} {'met' if met else 'missed'})"
                    if not met:
                        misses.append(f"{crossing.name}, {bench.name}: {kind} {row} missed at {value:.4g}")
                parts.append(text)
            lines.append("  " + ", ".join(parts))
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    RECORD.write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings of the ranges")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--only", help="one bench at one crossing, BENCH or BENCH@CROSSING; prints and records nothing")
    args = parser.parse_args(argv)
    combined = kit_root()
    start = time.monotonic()
    results = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            if args.only and args.only not in (bench.name, f"{bench.name}@{crossing.name}"):
                continue
            folder = Path(args.out).resolve() / crossing.name / bench.name
            try:
                results[(crossing.name, bench.name)] = run_bench(bench, crossing, folder, combined)
            except SimulationError as error:
                results[(crossing.name, bench.name)] = str(error)
            print(f"{crossing.name} {bench.name}: {results[(crossing.name, bench.name)]}", flush=True)
    if args.only:
        return 1 if any(isinstance(outcome, str) for outcome in results.values()) else 0
    misses = record(results, time.monotonic() - start)
    print(f"crossings: {len(misses)} misses, recorded in {RECORD.relative_to(ROOT)}")
    return 1 if any("the run failed" in miss for miss in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
