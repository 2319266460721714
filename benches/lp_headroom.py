import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import headroom  # noqa: E402
from lofnoise.netlist import NetlistError  # noqa: E402
from lofnoise.ngspice import SimulationError  # noqa: E402

# the devices held in saturation with en high; switches, pull-ups, enable devices, the start pulse
# and the LO buffer sit in triode or off, and the mixer's switches carry no DC
SATURATED = {
    "lp_core": ("xm1", "xm2", "xmb", "xmbc", "xmcr"),
    "lp_bias": ("xmr", "xmrc", "xmn", "xmnc", "xmp", "xdf", "xd0", "xd1", "xd2", "xd3", "xd02", "xd03", "xd12",
                "xd13", "xd23", "xpc", "xpm"),
}

# bc 15 turns on every DAC group and the LO is stopped, both switches off
SETTINGS = """* SOURCE
rsrc port 0 50

.param mc=8 bc=15 en0=0 ten=20n lo_run=0"""


if __name__ == "__main__":
    try:
        headroom.main(top="lofnoise_lp", board="board_lp.spice", saturated=SATURATED, settings=SETTINGS, prefix="lp_")
    except (headroom.HeadroomError, NetlistError, SimulationError) as error:
        sys.exit(f"lp_headroom: {error}")
