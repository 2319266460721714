import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise.netlist import NetlistError, device_fingers  # noqa: E402
from lofnoise.ngspice import SimulationError, environment, run_batch  # noqa: E402

TOP = "lofnoise_lna"
TIMEOUT_S = 1800

# the devices held in saturation in use; switches, pull-ups, enable devices, the mode detector and
# the sense cascodes sit in triode or off
SATURATED = {
    "lna_core": ("xm1p", "xm1n", "xm2p", "xm2n", "xmb", "xmbc", "xmcr"),
    "lna_bias": ("xmr", "xmrc", "xmn", "xmnc", "xmp", "xdf", "xd0", "xd1", "xd2", "xd01", "xd02", "xd12",
                 "xpc", "xpv", "xmv"),
    "lna_buffer": ("xfp", "xfn", "xtp", "xtn"),
}

# isense is tied low, so the pair runs through M2 as in use, and bc 7 turns on every DAC group.
SETTINGS = """* SOURCE
rsrc_p port_p 0 50
rsrc_n port_n 0 50

.param mc=8 bc=7 en0=0 ten=20n vsense=0"""

DECK = """headroom: Vds - Vdsat of every saturated device, settled after enable
.include {header}
.include {netlist}
.include {root}/spice/{top}.spice
.include {root}/benches/{board}

{settings}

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


# DEVICES

def probes(schematic_dir, netlist, top_file, saturated=None, top=TOP):
    return device_fingers(SATURATED if saturated is None else saturated, schematic_dir, netlist, top_file, top)


# DECK

def deck_text(header, netlist, found, top=TOP, board="board.spice", settings=SETTINGS):
    saves, margins = [], []
    index = 0
    for fingers in found.values():
        for finger in fingers:
            saves.append(f"save @{finger}[vds] @{finger}[vdsat]")
            margins.append(f"let h{index} = 1e3*(abs(@{finger}[vds][n]) - abs(@{finger}[vdsat][n]))")
            margins.append(f'echo "h{index} = $&h{index}"')
            index += 1
    return DECK.format(header=header, netlist=netlist, root=ROOT, top=top, board=board, settings=settings,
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


def main(top=TOP, board="board.spice", saturated=None, settings=SETTINGS, prefix="lna_"):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))

    found = probes(ROOT / "spice", netlist, ROOT / "spice" / f"{top}.spice", saturated, top)
    printed = run_batch(deck_text(header, netlist, found, top, board, settings), run_dir, kit=True,
                        timeout=TIMEOUT_S)
    margins = device_margins(found, printed)

    print(f"probed {sum(len(fingers) for fingers in found.values())} fingers of {len(found)} devices")
    print(f"vds_margin_mv = {min(margins.values()):.2f}")
    for (cell, device), margin in margins.items():
        print(f"{cell.removeprefix(prefix)}_{device.removeprefix('x')}_margin_mv = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (HeadroomError, NetlistError, SimulationError) as error:
        sys.exit(f"headroom: {error}")
