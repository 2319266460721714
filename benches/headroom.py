import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise.netlist import NetlistError, instance, logical_lines, spice_number, subcircuit  # noqa: E402
from lofnoise.ngspice import SimulationError, run_batch  # noqa: E402

TOP = "lofnoise_lna"
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
WIDTH_TOLERANCE = 0.01
TIMEOUT_S = 1800

# the devices held in saturation; switches, pull-ups and enable devices sit in triode or off
SATURATED = {
    "lna_core": ("xm1p", "xm1n", "xm2p", "xm2n", "xmb", "xmbc", "xmcr", "xms", "xmsc"),
    "lna_bias": ("xmr", "xmrc", "xmn", "xmnc", "xmp", "xdf", "xd0", "xd1", "xd2", "xd01", "xd02", "xd12",
                 "xpc", "xpv", "xmv"),
    "lna_buffer": ("xfp", "xfn", "xtp", "xtn"),
}

# The tester holds isense at vdd so that MS and its cascode are biased too, and bc 7 turns on
# every DAC group.
DECK = """headroom: Vds - Vdsat of every saturated device, settled after enable
.include {header}
.include {netlist}
.include {root}/spice/{top}.spice
.include {root}/benches/board.spice

* SOURCE
rsrc_p port_p 0 50
rsrc_n port_n 0 50

.param mc=8 bc=7 en0=0 ten=20n vsense={{vdd}}

.control
set num_threads=1
{saves}
tran 2n 2.02u 0 2n
let n = length(time) - 1
{margins}
.endc
.end
"""


class HeadroomError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise HeadroomError(f"{name} is not set")
    return value


# DEVICES

def mos_instances(body):
    """(name, drain, gate, source, bulk, model, parameters) of each kit MOS in a subcircuit body."""
    found = []
    for where, line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model, parameters = instance(where, line)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise HeadroomError(f"{where}: a {model} with {len(nodes)} nodes")
            found.append((line.split()[0].lower(), *nodes, model, parameters, where))
    return found


def terminal_key(drain, gate, source, bulk, model):
    # drain and source swap freely between fingers, so they are kept as a pair
    return model, gate, frozenset((drain, source)), bulk


def block_instances(top_file):
    """Cell name -> its instance name in the macro."""
    names = {}
    for where, line in subcircuit(logical_lines(top_file, "macro netlist"), TOP):
        if line.lower().startswith("x"):
            _, model, _ = instance(where, line)
            if model in names:
                raise HeadroomError(f"{where}: {TOP} holds {model} twice")
            names[model] = line.split()[0].lower()
    return names


def probes(schematic_dir, netlist, top_file):
    """(block, device) -> ngspice names of its fingers in the run's netlist.

    The extracted core names its fingers X0, X1 and on, so each schematic device is found by its
    model and terminal nets, and every finger of it is probed.
    """
    run_lines = logical_lines(netlist, "run netlist")
    blocks = block_instances(top_file)
    found = {}
    for cell, devices in SATURATED.items():
        if cell not in blocks:
            raise HeadroomError(f"{TOP} holds no {cell}")
        schematic = {item[0]: item for item in mos_instances(subcircuit(logical_lines(
            schematic_dir / f"{cell}.spice", "schematic"), cell))}
        keys = {}
        for device in devices:
            if device not in schematic:
                raise HeadroomError(f"the {cell} schematic has no {device}")
            name, drain, gate, source, bulk, model, parameters, where = schematic[device]
            key = terminal_key(drain, gate, source, bulk, model)
            if key in keys:
                raise HeadroomError(f"{where}: {device} and {keys[key]} share their nets, so their fingers can't be told apart")
            keys[key] = device

        fingers = {device: [] for device in devices}
        widths = {device: 0.0 for device in devices}
        for name, drain, gate, source, bulk, model, parameters, where in mos_instances(subcircuit(run_lines, cell)):
            device = keys.get(terminal_key(drain, gate, source, bulk, model))
            if device is None:
                continue
            multiplier = spice_number(parameters.get("m", "1"), f"{where}: m")
            fingers[device].append(f"m.xdut.{blocks[cell]}.{name}.m{model}")
            widths[device] += multiplier * spice_number(parameters["w"], f"{where}: w")

        for device in devices:
            drawn = schematic[device][6]
            expected = spice_number(drawn.get("m", "1"), "m") * spice_number(drawn["w"], f"{device} w")
            if not fingers[device]:
                raise HeadroomError(f"the run's {cell} has no finger of {device}")
            if abs(widths[device] - expected) > WIDTH_TOLERANCE * expected:
                raise HeadroomError(f"the fingers of {device} in the run's {cell} add up to w = {widths[device]:.4g}, "
                                    f"the schematic's {device} to {expected:.4g}")
            found[(cell, device)] = fingers[device]
    return found


# DECK

def deck_text(header, netlist, found):
    saves, margins = [], []
    index = 0
    for fingers in found.values():
        for finger in fingers:
            saves.append(f"save @{finger}[vds] @{finger}[vdsat]")
            margins.append(f"let h{index} = 1e3*(abs(@{finger}[vds][n]) - abs(@{finger}[vdsat][n]))")
            margins.append(f'echo "h{index} = $&h{index}"')
            index += 1
    return DECK.format(header=header, netlist=netlist, root=ROOT, top=TOP,
                       saves="\n".join(saves), margins="\n".join(margins))


def device_margins(found, printed):
    margins = {}
    index = 0
    for (cell, device), fingers in found.items():
        values = []
        for _ in fingers:
            name = f"h{index}"
            if name not in printed:
                raise HeadroomError(f"ngspice printed no {name}")
            values.append(printed[name])
            index += 1
        margins[(cell, device)] = min(values)
    return margins


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))

    found = probes(ROOT / "spice", netlist, ROOT / "spice" / f"{TOP}.spice")
    printed = run_batch(deck_text(header, netlist, found), run_dir, kit=True, timeout=TIMEOUT_S)
    margins = device_margins(found, printed)

    print(f"probed {sum(len(fingers) for fingers in found.values())} fingers of {len(found)} devices")
    print(f"vds_margin_mv = {min(margins.values()):.2f}")
    for (cell, device), margin in margins.items():
        print(f"{cell.removeprefix('lna_')}_{device.removeprefix('x')}_margin_mv = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (HeadroomError, NetlistError, SimulationError) as error:
        sys.exit(f"headroom: {error}")
