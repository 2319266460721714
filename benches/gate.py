import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofnoise.netlist import NetlistError, instance, logical_lines, spice_number, subcircuit  # noqa: E402

CELL = "lna_core"
SIDES = ("p", "n")
MODEL = "sky130_fd_pr__nfet_01v8"
NODE_COUNT = 4
SHEET_FILE = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
SHEET_PARAMETER = "sw_rp1"
BOARD = "benches/board.spice"
BOARD_PARAMETER = "rg_finger"
TOLERANCE = 0.02

SHEET_VALUE = re.compile(
    r"^\{\s*(?P<nominal>\d*\.?\d+(?:e[+-]?\d+)?)\s*(?:\+\s*corner_factor\s*\*\s*(?P<corner>\d*\.?\d+(?:e[+-]?\d+)?)\s*)?\}"
    r"\s*(?P<rest>.*)$",
    re.IGNORECASE,
)
MONTE_CARLO_TERM = re.compile(r"^\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*GAUSS\([^)]*\)$", re.IGNORECASE)


class GateError(NetlistError):
    pass


def input_devices(body, side):
    """The fingers of one input device: every MOS with its gate on g_<side> and a channel end on s_<side>.

    The schematic holds each input device as one instance with nf fingers, an extracted netlist
    one instance a finger, so the devices are found by their nets, not their names.
    """
    gate_net, source_net = f"g_{side}", f"s_{side}"
    found = []
    for where, line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model, parameters = instance(where, line)
        if len(nodes) != NODE_COUNT:
            continue
        drain, gate, source, _ = nodes
        if gate == gate_net and source_net in (drain, source):
            if model != MODEL:
                raise GateError(f"{where}: the input device on {gate_net} is a {model}, expected {MODEL}")
            found.append((where, parameters))
    if not found:
        raise GateError(f"{CELL} has no input device on {gate_net} and {source_net}")
    return found


def device_sizes(where, parameters):
    """l, w and nf of one instance, in the netlist's own length unit; nf is 1 unless given."""
    for name in ("m", "mult"):
        if name in parameters and spice_number(parameters[name], f"{where}: {name}") != 1:
            raise GateError(f"{where}: {name}={parameters[name]}; only single devices are handled")
    sizes = {"nf": 1.0}
    for name in ("l", "w", "nf"):
        if name not in parameters:
            if name == "nf":
                continue
            raise GateError(f"{where}: the input device has no {name}")
        sizes[name] = spice_number(parameters[name], f"{where}: {name}")
        if sizes[name] <= 0:
            raise GateError(f"{where}: the input device has {name} = {parameters[name]}")
    if sizes["nf"] != int(sizes["nf"]):
        raise GateError(f"{where}: the input device has a fractional nf = {parameters['nf']}")
    return sizes


# KIT AND BOARD VALUES

def sheet_resistance(path):
    """Nominal poly sheet resistance in ohm per square from the kit's parameter file."""
    pattern = re.compile(rf"^\.param\s+{SHEET_PARAMETER}\s*=\s*(.*)$", re.IGNORECASE)
    values = [(where, pattern.match(line).group(1)) for where, line in logical_lines(path, "kit file") if pattern.match(line)]
    if not values:
        raise GateError(f"{path} sets no {SHEET_PARAMETER}")
    if len(values) > 1:
        raise GateError(f"{path} sets {SHEET_PARAMETER} {len(values)} times")
    where, text = values[0]

    match = SHEET_VALUE.match(text.strip())
    if match is None:
        value = spice_number(text, f"{where}: {SHEET_PARAMETER}")
    else:
        if match.group("corner") is not None and float(match.group("corner")) != 0:
            raise GateError(f"{where}: {SHEET_PARAMETER} has a corner term, so it is not the nominal value")
        rest = match.group("rest").strip()
        if rest and MONTE_CARLO_TERM.match(rest) is None:
            raise GateError(f"{where}: unparsed {SHEET_PARAMETER} value {text!r}")
        value = float(match.group("nominal"))
    if value <= 0:
        raise GateError(f"{where}: {SHEET_PARAMETER} = {value}")
    return value


def board_value(path):
    """The gate resistance that the bench environment places in series with each gate."""
    found = []
    for where, line in logical_lines(path, "bench environment"):
        if line.split()[0].lower() != ".param":
            continue
        for item in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
            if item.group(1).lower() == BOARD_PARAMETER:
                found.append((where, item.group(2)))
    if not found:
        raise GateError(f"{path} sets no {BOARD_PARAMETER}")
    if len(found) > 1:
        raise GateError(f"{path} sets {BOARD_PARAMETER} {len(found)} times")
    where, text = found[0]
    return spice_number(text, f"{where}: {BOARD_PARAMETER}")


# GATE RESISTANCE

def finger_resistance(sheet, sizes):
    """Rg of nf fingers in parallel, each contacted at both ends."""
    finger = sizes["w"] / sizes["nf"]
    return sheet * finger / (12 * sizes["l"] * sizes["nf"])


def input_gate_resistances(netlist, sheet):
    """Rg of each input device, its fingers' resistances in parallel."""
    body = subcircuit(logical_lines(netlist, "netlist"), CELL)
    resistances = {}
    for side in SIDES:
        conductance = sum(1 / finger_resistance(sheet, device_sizes(where, parameters))
                          for where, parameters in input_devices(body, side))
        resistances[f"m1{side}"] = 1 / conductance
    return resistances


def board_errors(resistances, board):
    errors = []
    for device, resistance in resistances.items():
        if abs(board - resistance) > TOLERANCE * resistance:
            errors.append(
                f"{BOARD_PARAMETER} = {board:.4g} ohm in the bench environment is "
                f"{100 * (board / resistance - 1):+.1f}% from {device}'s {resistance:.4g} ohm"
            )
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finger gate resistance of the input pair")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--board", default=BOARD)
    parser.add_argument("--sheet-file")
    args = parser.parse_args(argv)

    if not args.netlist:
        raise GateError("SIGNOFF_NETLIST is not set and no --netlist was given")
    sheet_file = args.sheet_file
    if sheet_file is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise GateError("PDK_ROOT is not set, so the poly sheet resistance can't be read")
        sheet_file = Path(pdk_root) / SHEET_FILE

    sheet = sheet_resistance(sheet_file)
    resistances = input_gate_resistances(args.netlist, sheet)
    board = board_value(args.board)

    print(f"poly sheet resistance {sheet:.4g} ohm per square")
    for device, resistance in resistances.items():
        print(f"rg_{device}_ohm = {resistance:.6g}")
    print(f"rg_ohm = {max(resistances.values()):.6g}")

    errors = board_errors(resistances, board)
    if errors:
        raise GateError("; ".join(errors))
    print(f"{BOARD_PARAMETER} of {board:.4g} ohm agrees within {100 * TOLERANCE:.0f}%")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"error: gate: {error}", file=sys.stderr)
        sys.exit(1)
