import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, environment  # noqa: E402
from lofnoise.trim import TrimError, trim_match  # noqa: E402

F0 = rf.CENTRE
SWEEP = "sp lin 161 1.2g 2.0g"
CENTRE_AC = f"ac lin 1 {F0:.6g} {F0:.6g}"

DECK = """core bench: lna_core alone with its input network, load tank and a fixed load
.include {header}
.include {netlist}
.include {root}/spice/lna_tank.spice
.include {root}/benches/board_network.spice

* CORE WIRING
* none here, since the core's own extraction carries its wiring resistance
.param rg_wiring=0 rs_wiring=0
{solver}
* SOURCE PORTS
* noiseless, in place of the 50 ohm source resistors, driven in antiphase as the differential source
vport_p port_p 0 dc 0 ac 0.5 portnum 1 z0 50
vport_n port_n 0 dc 0 ac 0.5 180 portnum 2 z0 50

* CORE UNDER TEST
xcore in_p in_n src_p src_n ld_p ld_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss lna_core
xtank ld_p ld_n vdd vss lna_tank

* BIAS CURRENTS
* MB carries a quarter of the 4.0 mA pair, and the cascode replica iref/2, as lna_bias delivers
* them at the trimmed code. Each comes from vdd through a pfet mirror, so it has a real compliance.
.param ibias_bench=1m icas_bench={{iref/2}}
iibias_ref ibias_ref 0 {{ibias_bench}}
xpibias_ref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xpibias ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
iicas_ref icas_ref 0 {{icas_bench}}
xpicas_ref icas_ref icas_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpicas icas icas_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* SENSE PIN
* tied low, as in use
visense isense vss 0

* FIXED LOAD
* in place of the followers, their 15 fF of input capacitance at 1575 MHz (benches/blocks/buffer_ac.sp)
xcload_p ld_p vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcload_n ld_n vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.end
"""


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))

    # The resistance extraction's operating point takes about 15 s with KLU and 70 s with the
    # default solver at ff_cold, and every analysis solves it anew, so the sweeps and the gain run
    # on KLU. The noise run keeps the default solver, since KLU breaks .noise
    # (../shared/signoff-notes.md, ngspice).
    decks = {}
    for solver, option in (("klu", ".option klu"), ("sparse", "")):
        decks[solver] = run_dir / f"core_{solver}.sp"
        decks[solver].write_text(DECK.format(header=header, netlist=netlist, root=ROOT, solver=option))

    with Session(decks["klu"], run_dir / "klu", kit=True) as session:
        def sweep(code):
            session.alter(mc=str(code))
            session.run(SWEEP)
            network = rf.network_from_sp(session.vectors(["S_1_1", "S_1_2", "S_2_1", "S_2_2"]))
            return network.f, rf.sdd11(network)

        match = trim_match(sweep)
        session.alter(mc=str(match.code))
        session.run(CENTRE_AC)
        gain = session.vectors(["v(ld_p)", "v(ld_n)"])
        gain = complex(gain["v(ld_p)"][0] - gain["v(ld_n)"][0])

    with Session(decks["sparse"], run_dir / "sparse", kit=True) as session:
        session.alter(mc=str(match.code))
        noise = session.noise_summary(f"noise v(ld_p, ld_n) vport_p lin 1 {F0:.6g} {F0:.6g} 1")

    # the ports are noiseless, so the output noise is referred to the differential EMF and the
    # source's own 4kT0 100 ohm is added
    nf = rf.noise_figure_db(noise["onoise_spectrum"] / abs(gain), includes_source=False)

    print(f"match_code = {match.code}")
    print(f"resonance_mhz = {match.resonance / 1e6:.2f}")
    print(f"s11_db = {match.s11_db:.3f}")
    print(f"core_gain_db = {20 * np.log10(abs(gain)):.4f}")
    print(f"nf_db = {nf:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, ValueError, OSError) as error:
        sys.exit(f"core: {error}")
