import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.lp import LNA_NOMINAL, trim_lp_bias, trim_lp_match  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, environment, largest_contributors  # noqa: E402
from lofnoise.spectrum import RF_HZ  # noqa: E402
from lofnoise.trim import TrimError  # noqa: E402

SWEEP = "sp lin 161 1.2g 2.0g"
CENTRE_AC = f"ac lin 1 {RF_HZ:.8g} {RF_HZ:.8g}"
# Lg +-5%, every bond wire +-20% and the off-chip source inductor +-5%: the two ends that move the
# input resonance furthest
EXTREMES = {
    "low": {"lg_scale": 1.05, "bond_scale": 1.2, "lext_scale": 1.05},
    "high": {"lg_scale": 0.95, "bond_scale": 0.8, "lext_scale": 0.95},
}
NOMINAL = {"lg_scale": 1, "bond_scale": 1, "lext_scale": 1}
# every small-signal figure and every reading with the LO stopped, both inputs low, so that both
# switches are off
LO_STOPPED = {"lo_run": 0, "hold_p": 0, "hold_n": 0}

DECK = """lp trim bench
.include {header}
.include {netlist}
.include {root}/spice/lofnoise_lp.spice
.include {root}/benches/board_lp.spice

* SOURCE PORT
* a 50 ohm port at the antenna line in place of the source; ngspice's sp analysis needs a second
* port, which terminates itself and touches nothing
vport port 0 dc 0 ac 1 portnum 1 z0 50
vidle idle 0 dc 0 ac 1 portnum 2 z0 50
.end
"""


class Bench:
    def __init__(self, session):
        self.session = session

    def set(self, **parameters):
        self.session.alter(**{name: f"{value:.6g}" for name, value in parameters.items()})

    def read_supply(self, code):
        """The macro's supply current with the LO stopped, as the tester reads it."""
        self.set(bc=code, **LO_STOPPED)
        self.session.command("op")
        return -self.session.value("i(vsupply)")

    def lna_current(self):
        self.session.command("op")
        return self.session.value("i(lbw_src)")

    def sweep_match(self, code, **parameters):
        self.set(mc=code, **LO_STOPPED, **parameters)
        self.session.run(SWEEP)
        vectors = self.session.vectors(["S_1_1"])
        return np.real(vectors["frequency"]), np.asarray(vectors["S_1_1"], dtype=complex)


def trim_codes(bench):
    bias = trim_lp_bias(bench.read_supply)
    bench.set(bc=bias.code)
    return bias, trim_lp_match(bench.sweep_match)


def noise_at_rf(session):
    values = session.noise_summary(f"noise v(ld) vport lin 1 {RF_HZ:.8g} {RF_HZ:.8g} 1")
    return {name: value for name, value in values.items() if name.startswith(("onoise.", "onoise_"))}


def figures_at_codes(bench):
    """Gain to ld, noise figure and the pad's impedance at 1575.42 MHz, and the LNA current."""
    session = bench.session
    session.run(CENTRE_AC)
    ac = session.vectors(["v(ld)", "v(port)", "v(pad)", "i(lbw)"])
    # vport is 1 V of EMF behind 50 ohm, and carries no noise, so the output noise is referred to
    # the EMF and the source's own 4kT0 50 ohm is added
    gain_emf = abs(ac["v(ld)"][0])
    contributions = noise_at_rf(session)
    total = contributions.pop("onoise_spectrum")
    pad = ac["v(pad)"][0] / ac["i(lbw)"][0]
    lna = bench.lna_current()
    return {
        "nf_db": rf.noise_figure_db(total / gain_emf, r_source=rf.Z0, includes_source=False),
        "gain_ld_db": 20 * np.log10(gain_emf / abs(ac["v(port)"][0])),
        "rpad_ohm": float(np.real(pad)),
        "lna_ma": 1e3 * lna,
        "bias_error_pct": 100 * (lna - LNA_NOMINAL) / LNA_NOMINAL,
    }, contributions, total


def print_trim(bias, match):
    print(f"bias_code = {bias.code}")
    print(f"match_code = {match.code}")
    print(f"supply_ma = {1e3 * bias.current:.4f}")
    print(f"match_mhz = {match.resonance / 1e6:.2f}")
    print(f"s11_db = {match.s11_db:.3f}")
    print(f"code_margin = {match.margin}")
    print(f"bias_accepted = {int(bias.accepted)}")
    print(f"trim_accepted = {int(bias.accepted and match.accepted)}")
    for reason in (bias.reason, match.reason):
        if reason:
            print(f"trim rejects the die: {reason}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))

    deck = run_dir / "lp_trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT))

    # a mismatch sample feeds only the bias rows
    if os.environ.get("SIGNOFF_SEED"):
        with Session(deck, run_dir, kit=True) as session:
            bench = Bench(session)
            bias = trim_lp_bias(bench.read_supply)
            bench.set(bc=bias.code)
            lna = bench.lna_current()
        print(f"bias_code = {bias.code}")
        print(f"supply_ma = {1e3 * bias.current:.4f}")
        print(f"bias_accepted = {int(bias.accepted)}")
        print(f"lna_ma = {1e3 * lna:.4f}")
        print(f"bias_error_pct = {100 * (lna - LNA_NOMINAL) / LNA_NOMINAL:.4f}")
        return

    with Session(deck, run_dir, kit=True) as session:
        bench = Bench(session)
        bias, match = trim_codes(bench)

        extremes = {}
        for name, values in EXTREMES.items():
            bench.set(**values)
            extremes[name] = trim_lp_match(bench.sweep_match)
        bench.set(**NOMINAL, **LO_STOPPED, mc=match.code, bc=bias.code)
        figures, contributions, total = figures_at_codes(bench)

    print_trim(bias, match)
    print(f"code_margin_extremes = {min(trim.margin for trim in extremes.values())}")
    print(f"s11_extremes_db = {max(trim.s11_db for trim in extremes.values()):.3f}")
    for name, trim in extremes.items():
        print(f"match_code_{name} = {trim.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("noise contributors at 1575.42 MHz (share of output noise power at ld, no induced gate noise):")
    for name, share in largest_contributors(contributions, total):
        print(f"  {name}: {share:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SimulationError, ValueError) as error:
        sys.exit(f"lp_trim: {error}")
