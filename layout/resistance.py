import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import trim  # noqa: E402
from gate import SHEET_FILE, sheet_resistance  # noqa: E402
from lofnoise.corners import CELLS, header, kit_root, locked_corners  # noqa: E402
from lofnoise.netlist import (WIDTH_TOLERANCE, NetlistError, logical_lines, mos_instances, spice_number,  # noqa: E402
                              subcircuit, terminal_key)
from lofnoise.ngspice import Session, SimulationError, write_spiceinit  # noqa: E402
from lofnoise.trim import BIAS_SENSE_RATIO, sense_error_pct  # noqa: E402

CELL = "lna_core"
FLAT = "lna_core_flat"
GDS = ROOT / "build" / "gds" / "lna_core.gds"
WORK = ROOT / "build" / "resistance"
RECORD = ROOT / "doc" / "resistance.rst"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

SENSE_CORNERS = ("tt", "ss_cold", "ff_cold")
SENSE_CODES = (0, 3, 7)
SENSE_LIMIT_PCT = 0.5

# (row, pin, devices, terminal); a terminal is "gate" or the net of the channel end
PATHS = (
    ("gate, p side", "g_p", ("xm1p",), "gate"),
    ("gate, n side", "g_n", ("xm1n",), "gate"),
    ("source, p side", "s_p", ("xm1p",), "s_p"),
    ("source, n side", "s_n", ("xm1n",), "s_n"),
    ("MB source return", "vss", ("xmb",), "vss"),
    ("ibias to MB gates", "ibias", ("xmb",), "gate"),
    ("icas to MBC gates", "icas", ("xmbc",), "gate"),
    ("sense resistors to M3 drains", "sense_drain", ("xm3p", "xm3n"), "sense_drain"),
)

# nets without a pin, whose paths start at the resistors that join them to one
RESISTOR_STARTS = {"sense_drain": "res_high_po"}

# signoff's resistance-extracted core, with the schematic's ports and names, for the DC run
RC_CONFIG = """include = "signoff/lna_core.limits.toml"

[library]
cells = ["lna_core"]
schematic = "spice/{cell}.spice"
layout = "build/gds/lna_core.gds"

[[cell]]
name = "lna_core"
parasitics = "rc"
"""


class ResistanceError(Exception):
    pass


# EXTRACTION

def extract(work):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResistanceError("PDK_ROOT is not set")
    if not GDS.is_file():
        raise ResistanceError(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob(f"{FLAT}*"):
        stale.unlink()
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGIC_RC),
               str(ROOT / "layout" / "resistance.tcl")]
    log = work / "magic.log"
    with open(log, "w") as output:
        completed = subprocess.run(command, cwd=work, env=dict(os.environ, RESISTANCE_GDS=str(GDS)),
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    netlist = work / f"{FLAT}.spice"
    if completed.returncode != 0 or not netlist.is_file():
        raise ResistanceError(f"Magic's resistance extraction failed, see {log}")
    return netlist


def extract_rc(work):
    config = work / "lna_core_rc.toml"
    config.write_text(RC_CONFIG)
    command = ["signoff", "extract", str(config.relative_to(ROOT)), CELL,
               "--out", str((work / "signoff").relative_to(ROOT)), "--to", str((work / "rc").relative_to(ROOT))]
    completed = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (work / "signoff_extract.log").write_text(completed.stdout + completed.stderr)
    netlist = work / "rc" / f"{CELL}.spice"
    if completed.returncode != 0 or not netlist.is_file():
        raise ResistanceError("signoff extract with parasitics rc failed: " + completed.stderr.strip()[-300:])
    return netlist


# NETWORK

def net_of(node):
    return node.split(".")[0]


def read_network(netlist):
    body = subcircuit(logical_lines(netlist, "resistance extraction"), FLAT.lower())
    resistors = []
    for where, line in body:
        words = line.split()
        if words[0][0].lower() != "r":
            continue
        if len(words) != 4:
            raise NetlistError(f"{where}: unparsed resistor {line!r}")
        resistors.append((words[1].lower(), words[2].lower(), spice_number(words[3], f"{where}: value")))
    return body, resistors


def device_terminals(body, devices):
    """Schematic device -> list of (gate node, drain node, source node, w, l) of its fingers."""
    schematic = mos_instances(subcircuit(logical_lines(ROOT / "spice" / f"{CELL}.spice", "schematic"), CELL))
    keys = {terminal_key(drain, gate, source, bulk, model): name
            for name, drain, gate, source, bulk, model, _, _ in schematic}
    drawn = {name: parameters for name, *_, parameters, _ in schematic}
    fingers = {name: [] for name in drawn}
    for name, drain, gate, source, bulk, model, parameters, where in mos_instances(body):
        key = terminal_key(net_of(drain), net_of(gate), net_of(source), net_of(bulk), model)
        device = keys.get(key)
        if device is not None:
            fingers[device].append((gate, drain, source, spice_number(parameters["w"], f"{where}: w"),
                                    spice_number(parameters["l"], f"{where}: l")))
    for device in devices:
        if device not in drawn:
            raise NetlistError(f"the {CELL} schematic has no {device}")
        found = fingers[device]
        expected = spice_number(drawn[device]["w"], f"{device} w")
        width = sum(finger[3] for finger in found)
        if abs(width - expected) > WIDTH_TOLERANCE * expected:
            raise NetlistError(f"the fingers of {device} in the extraction add up to w = {width:.4g}, "
                               f"the schematic's to {expected:.4g}")
    return {device: fingers[device] for device in devices}


def sink_nodes(fingers, terminal):
    nodes = []
    for gate, drain, source, _, _ in fingers:
        if terminal == "gate":
            nodes.append(gate)
            continue
        ends = [node for node in (drain, source) if net_of(node) == terminal]
        if len(ends) != 1:
            raise NetlistError(f"a finger has {len(ends)} channel ends on {terminal}")
        nodes.append(ends[0])
    return nodes


def gate_ends(resistors, fingers, sheet, distributed):
    """Magic joins each gate terminal to the finger's contacted ends through half the finger's poly
    and the neck beyond it. Those resistors are replaced by the neck alone, or by the neck and the
    finger's distributed poly (R/12 contacted at both ends, R/3 at one). Returns the resistors
    left, the new ones and the new ends."""
    poly = {gate: sheet * w / l for gate, _, _, w, l in fingers}
    incident = {gate: [] for gate in poly}
    kept = []
    for a, b, r in resistors:
        if a in poly:
            incident[a].append((b, r))
        elif b in poly:
            incident[b].append((a, r))
        else:
            kept.append((a, b, r))
    added, ends = [], []
    for gate, joined in incident.items():
        if len(joined) not in (1, 2):
            raise NetlistError(f"gate terminal {gate} has {len(joined)} resistors, expected one or two")
        for number, (node, ohms) in enumerate(joined):
            neck = ohms - poly[gate] / 2
            if neck < 0:
                raise NetlistError(f"gate terminal {gate} is joined through {ohms:.4g} ohm, less than half "
                                   f"its finger's {poly[gate]:.4g} ohm")
            spread = poly[gate] * len(joined) / 12 if len(joined) == 2 else poly[gate] / 3
            end = f"{gate}<end{number}>"
            added.append((node, end, neck + (spread if distributed else 0.0)))
            ends.append(end)
    return kept, added, ends


def resistor_ends(body, net, model):
    """Nodes of net at the ends of the drawn resistors of the model."""
    ends = []
    for _, line in body:
        words = line.split()
        if words[0][0].lower() != "x" or not any(model in word.lower() for word in words):
            continue
        ends += [node.lower() for node in words[1:3] if net_of(node.lower()) == net]
    if not ends:
        raise NetlistError(f"no {model} ends on {net} in the extraction")
    return ends


def path_resistance(resistors, pin, sinks, added=(), starts=()):
    """Resistance from the pin node, or from the start nodes shorted together, to the sinks
    shorted together."""
    far = "<far>"
    sink_set = set(sinks)
    edges = [(a, b, r) for a, b, r in resistors if net_of(a) == pin] + list(added)
    if starts:
        edges += [("<near>", node, 0.0) for node in starts]
        pin = "<near>"
    edges = [(far if a in sink_set else a, far if b in sink_set else b, r) for a, b, r in edges]
    edges = [(a, b, r) for a, b, r in edges if a != b]
    index = {}
    for a, b, _ in edges:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    if pin not in index:
        raise NetlistError(f"the extraction holds no resistor at the {pin} pin")
    if far not in index:
        raise NetlistError(f"the {pin} network does not reach the fingers")

    rows = np.array([index[a] for a, _, _ in edges])
    cols = np.array([index[b] for _, b, _ in edges])
    conductance = np.array([1.0 / max(r, 1e-9) for _, _, r in edges])
    size = len(index)
    adjacency = coo_matrix((conductance, (rows, cols)), shape=(size, size))
    adjacency = (adjacency + adjacency.T).tocsr()
    _, labels = connected_components(adjacency, directed=False)
    if labels[index[pin]] != labels[index[far]]:
        raise NetlistError(f"the {pin} pin and the fingers are not connected in the extraction")

    keep = np.flatnonzero((labels == labels[index[pin]]) & (np.arange(size) != index[pin]))
    position = {old: new for new, old in enumerate(keep)}
    laplacian = (-adjacency).tolil()
    laplacian.setdiag(np.asarray(adjacency.sum(axis=1)).ravel())
    reduced = laplacian.tocsr()[keep][:, keep]
    current = np.zeros(len(keep))
    current[position[index[far]]] = 1.0
    voltage = spsolve(reduced.tocsc(), current)
    return float(voltage[position[index[far]]])


def path_table(netlist, sheet):
    body, resistors = read_network(netlist)
    fingers = device_terminals(body, {device for _, _, devices, _ in PATHS for device in devices})
    rows = []
    for label, pin, devices, terminal in PATHS:
        found = [finger for device in devices for finger in fingers[device]]
        sinks = sink_nodes(found, terminal)
        total = None
        if terminal == "gate":
            kept, added, ends = gate_ends(resistors, found, sheet, distributed=False)
            wiring = path_resistance(kept, pin, ends, added)
            kept, added, ends = gate_ends(resistors, found, sheet, distributed=True)
            total = path_resistance(kept, pin, ends, added)
        elif pin in RESISTOR_STARTS:
            wiring = path_resistance(resistors, pin, sinks, starts=resistor_ends(body, pin, RESISTOR_STARTS[pin]))
        else:
            wiring = path_resistance(resistors, pin, sinks)
        rows.append((label, pin, " and ".join(device.removeprefix("x").upper() for device in devices),
                     len(found), wiring, total))
    return rows


# SENSE AGAINST THE PAIR

def sense_run(core, work, corner_names, codes=SENSE_CODES):
    combined = kit_root()
    corners = {corner.name: corner for corner in locked_corners(LIMITS)}
    cells = "\n".join([core.read_text()] + [(ROOT / "spice" / f"{cell}.spice").read_text()
                                             for cell in CELLS if cell != CELL]) + "\n"
    results = []
    for name in corner_names:
        if name not in corners:
            raise ResistanceError(f"{LIMITS.relative_to(ROOT)} has no corner {name}")
        corner = corners[name]
        folder = work / "sense" / name
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(header(corner, combined))
        cells_path = folder / "cells.spice"
        cells_path.write_text(cells)
        write_spiceinit(folder, kit=True)
        deck = folder / "sense.sp"
        deck.write_text(trim.DECK.format(header=header_path, netlist=cells_path, root=ROOT))
        # At ff_cold the resistance network sends the first operating point through ngspice's
        # further stepping after its dynamic gmin stepping gives up; a failure of those is still an error.
        with Session(deck, folder, kit=True, tolerate=(r"dynamic gmin stepping failed",)) as session:
            bench = trim.Bench(session, corner.vdd)
            # the core's own wiring is in the netlist, so the lumped wiring of the bench goes
            bench.set(rg_wiring=0, rs_wiring=0)
            for code in codes:
                isense = bench.read_isense(code)
                pair = bench.read_pair_in_use(code)
                results.append((name, code, isense, pair))
                print(f"{name} bc {code}: isense {1e3 * isense:.4f} mA, pair {1e3 * pair:.4f} mA, "
                      f"sense error {sense_error_pct(isense / pair):+.3f}%", flush=True)
    return results


# RECORD

def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise ResistanceError("git can't name the commit")
    return head.stdout.strip(), bool(status.stdout.strip())


def ohms(value):
    return "" if value is None else f"{value:.3f}"


def record(paths, sense, sheet):
    commit, dirty = revision()
    state = "tree with uncommitted changes" if dirty else "clean tree"
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "Wiring resistance of lna_core",
        "=============================",
        "",
        "Generated by ``layout/resistance.py`` (``make resistance``) from commit "
        f"{commit} ({state}), run {today}. Do not edit by hand.",
        "",
        "The drawn core is flattened and extracted by Magic with resistance (``layout/resistance.tcl``:",
        "``extresist tolerance 10``, ``ext2spice extresist on``). Each path below is solved by nodal",
        "analysis on that net's resistor network, from the pin to the named fingers shorted together;",
        "the fingers are found by model and terminal nets against spice/lna_core.spice. The gate rows",
        f"also give the total with each finger's own poly added as R/12 ({sheet:.4g} ohm per square,",
        "contacted at both ends), which the gate bench carries as rg_finger.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Path",
        "     - Pin",
        "     - Devices",
        "     - Fingers",
        "     - Wiring (ohm)",
        "     - With finger poly (ohm)",
    ]
    for label, pin, devices, count, wiring, total in paths:
        lines += [f"   * - {label}", f"     - {pin}", f"     - {devices}", f"     - {count}",
                  f"     - {ohms(wiring)}", f"     - {ohms(total)}"]

    lines += [
        "",
        "Sense against the pair",
        "----------------------",
        "",
        "The whole macro at each corner, with the core extracted with resistance and capacitance",
        "(``signoff extract`` with ``parasitics = \"rc\"``) and the other leaves schematic, in the trim",
        "bench's environment (benches/board.spice) with its lumped rg_wiring and rs_wiring at 0. isense",
        "is read with the pin held at vdd, as in trim, and the pair current (i(ls_p) plus i(ls_n)) with",
        "the pin tied low, as in use. The trim takes isense over BIAS_SENSE_RATIO",
        f"({BIAS_SENSE_RATIO:g}, lofnoise/trim.py) as its reading of the pair, and that reading must be",
        f"within {SENSE_LIMIT_PCT:g}% of the pair.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - bc",
        "     - isense in trim (mA)",
        "     - Pair in use (mA)",
        "     - Sense error (%)",
    ]
    worst = 0.0
    for name, code, isense, pair in sense:
        offset = sense_error_pct(isense / pair)
        worst = max(worst, abs(offset))
        lines += [f"   * - {name}", f"     - {code}", f"     - {1e3 * isense:.4f}", f"     - {1e3 * pair:.4f}",
                  f"     - {offset:+.3f}"]
    verdict = "within" if worst <= SENSE_LIMIT_PCT else "beyond"
    lines += ["", f"The largest sense error is {worst:.3f}%, {verdict} {SENSE_LIMIT_PCT:g}%."]
    RECORD.write_text("\n".join(lines) + "\n")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance of the drawn lna_core and its effect on the sense")
    parser.add_argument("--paths-only", action="store_true", help="print the path table and record nothing")
    parser.add_argument("--check", metavar="CORNER", help="the sense run at one corner and bc 3 only; records nothing")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResistanceError("PDK_ROOT is not set")
    sheet = sheet_resistance(Path(pdk_root) / SHEET_FILE)
    paths = path_table(extract(WORK), sheet)
    for label, pin, devices, count, wiring, total in paths:
        print(f"{label}: {wiring:.3f} ohm" + ("" if total is None else f", {total:.3f} ohm with finger poly"))
    if args.paths_only:
        return 0

    if args.check:
        sense_run(extract_rc(WORK), WORK, (args.check,), codes=(3,))
        return 0
    sense = sense_run(extract_rc(WORK), WORK, SENSE_CORNERS)
    worst = record(paths, sense, sheet)
    print(f"resistance: recorded in {RECORD.relative_to(ROOT)}, largest sense error {worst:.3f}%")
    return 0 if worst <= SENSE_LIMIT_PCT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResistanceError, NetlistError, SimulationError) as error:
        sys.exit(f"resistance: {error}")
