import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, largest_contributors  # noqa: E402
from lofnoise.trim import (BIAS_DAC_LAW, BIAS_NOMINAL, TrimError, sense_error_pct, trim_bias,  # noqa: E402
                           trim_match)

F0 = rf.CENTRE
SWEEP = "sp lin 161 1.2g 2.0g"
BAND_AC = "ac lin 51 1.55g 1.60g"
CENTRE_AC = f"ac lin 1 {F0:.6g} {F0:.6g}"
POWER_TRAN = "tran 1n 1u"
SETTLED_FROM = 0.9e-6
# Lg +-5% and every bond wire +-20%, the two ends that move the input resonance furthest
EXTREMES = {
    "low": {"lg_scale": 1.05, "bond_scale": 1.2},
    "high": {"lg_scale": 0.95, "bond_scale": 0.8},
}
NOMINAL = {"lg_scale": 1, "bond_scale": 1}

DECK = """trim bench
.include {header}
.include {netlist}
.include {root}/spice/lofnoise_lna.spice
.include {root}/benches/board.spice

* SOURCE PORTS
* two 50 ohm ports in place of the source resistors; driven in antiphase they are the differential source
vport_p port_p 0 dc 0 ac 0.5 portnum 1 z0 50
vport_n port_n 0 dc 0 ac 0.5 180 portnum 2 z0 50
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim: {name} is not set")
    return value


class Bench:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def set(self, **parameters):
        self.session.alter(**{name: f"{value:.6g}" for name, value in parameters.items()})

    def read_isense(self, code):
        self.set(bc=code, vsense=self.vdd)
        self.session.command("op")
        return -self.session.value("i(vsense)")

    def read_pair_in_use(self, code):
        self.set(bc=code, vsense=0)
        self.session.command("op")
        return self.session.value("i(ls_p)") + self.session.value("i(ls_n)")

    def sense_ratios(self):
        """isense in sense mode over the pair in use, at every bias code."""
        return {code: self.read_isense(code) / self.read_pair_in_use(code) for code in range(len(BIAS_DAC_LAW))}

    def sweep_match(self, code, **parameters):
        self.set(mc=code, vsense=0, **parameters)
        self.session.run(SWEEP)
        vectors = self.session.vectors(["S_1_1", "S_1_2", "S_2_1", "S_2_2"])
        network = rf.network_from_sp(vectors)
        return network.f, rf.sdd11(network)


def input_resistance(freq, sdd11, f0=F0):
    """Real part of the differential impedance at the ports at f0, from Sdd11 on 100 ohm."""
    resistance = np.real(rf.differential_impedance(sdd11))
    if not freq[0] <= f0 <= freq[-1]:
        raise SimulationError(f"the match sweep misses {f0 / 1e6:.6g} MHz")
    return float(np.interp(f0, freq, resistance))


def figures_at_codes(bench, iref):
    session = bench.session
    bench.set(vsense=0)

    session.run(BAND_AC)
    ac = session.vectors(["v(mg_p)", "v(mg_n)", "v(pad_p)", "v(pad_n)", "i(vport_p)"])
    freq = np.real(ac["frequency"])
    v_out = ac["v(mg_p)"] - ac["v(mg_n)"]
    v_pin = ac["v(pad_p)"] - ac["v(pad_n)"]
    gain = rf.gain_db(v_out, v_pin)
    centre = int(np.argmin(np.abs(freq - F0)))
    if abs(freq[centre] - F0) > 1.0:
        raise SimulationError("the band sweep misses 1575 MHz")

    # the ports carry no noise, so the output noise is referred to the EMF and the source's own
    # 4kT0 100 ohm is added
    contributions = noise_at_f0(session)
    output_density = contributions.pop("onoise_spectrum")
    input_density = output_density / abs(v_out[centre])

    pad_current = -ac["i(vport_p)"][centre]
    pad_impedance = v_pin[centre] / pad_current

    session.run(POWER_TRAN)
    tran = session.vectors(["i(vsupply)", "i(ls_p)", "i(ls_n)"])
    settled = np.real(tran["time"]) >= SETTLED_FROM
    if np.count_nonzero(settled) < 10:
        raise SimulationError("the settled window of the transient holds too few points")
    supply = -np.mean(np.real(tran["i(vsupply)"][settled]))
    pair = np.mean(np.real(tran["i(ls_p)"][settled] + tran["i(ls_n)"][settled]))

    return {
        "gain_db": gain[centre],
        "flatness_db": rf.flatness_db(freq, gain),
        "imbalance_db": rf.imbalance_db(ac["v(mg_p)"][centre], ac["v(mg_n)"][centre]),
        "nf_db": rf.noise_figure_db(input_density, includes_source=False),
        "rpad_ohm": np.real(pad_impedance) / 2,
        "power_mw": 1e3 * bench.vdd * (supply + iref),
        "pair_ma": 1e3 * pair,
        "bias_error_pct": 100 * (pair - BIAS_NOMINAL) / BIAS_NOMINAL,
    }, contributions, output_density


def noise_at_f0(session):
    values = session.noise_summary(f"noise v(mg_p,mg_n) vport_p lin 1 {F0:.6g} {F0:.6g} 1")
    return {name: value for name, value in values.items()
            if name.startswith(("onoise.", "onoise_"))}


def trim_codes(bench):
    bias = trim_bias(bench.read_isense)
    bench.set(bc=bias.code, vsense=0)
    return bias, trim_match(bench.sweep_match)


def sample_figures(bench, bias, match):
    """Imbalance at 1575 MHz and the pair current in use, at the trimmed codes."""
    bench.set(mc=match.code, bc=bias.code, vsense=0)
    bench.session.run(CENTRE_AC)
    ac = bench.session.vectors(["v(mg_p)", "v(mg_n)"])
    pair = bench.read_pair_in_use(bias.code)
    return {
        "imbalance_db": rf.imbalance_db(ac["v(mg_p)"][0], ac["v(mg_n)"][0]),
        "pair_ma": 1e3 * pair,
        "bias_error_pct": 100 * (pair - BIAS_NOMINAL) / BIAS_NOMINAL,
    }


def print_trim(bias, match, resistance=None):
    print(f"bias_code = {bias.code}")
    print(f"match_code = {match.code}")
    print(f"isense_ma = {1e3 * bias.current:.4f}")
    print(f"resonance_mhz = {match.resonance / 1e6:.2f}")
    print(f"s11_db = {match.s11_db:.3f}")
    if resistance is not None:
        print(f"input_resistance_ohm = {resistance:.2f}")
    print(f"code_margin = {match.margin}")
    print(f"bias_accepted = {int(bias.accepted)}")
    print(f"trim_accepted = {int(bias.accepted and match.accepted)}")
    for reason in (bias.reason, match.reason):
        if reason:
            print(f"trim rejects the die: {reason}")


def print_sense(bias, ratios):
    """The reading the trim uses against the pair in use, at the chosen code and over every code."""
    errors = [sense_error_pct(ratio) for ratio in ratios.values()]
    print(f"sense_ratio = {ratios[bias.code]:.6f}")
    print(f"sense_error_pct = {sense_error_pct(ratios[bias.code]):.4f}")
    print(f"sense_error_min_pct = {min(errors):.4f}")
    print(f"sense_error_max_pct = {max(errors):.4f}")
    for code, ratio in ratios.items():
        print(f"sense_ratio_bc{code} = {ratio:.6f}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    iref = float(environment("SIGNOFF_IREF"))

    deck = run_dir / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT))

    # a mismatch sample feeds only the imbalance and bias rows
    if os.environ.get("SIGNOFF_SEED"):
        with Session(deck, run_dir, kit=True) as session:
            bench = Bench(session, vdd)
            bias, match = trim_codes(bench)
            figures = sample_figures(bench, bias, match)
            ratios = bench.sense_ratios()
        print_trim(bias, match)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        print_sense(bias, ratios)
        return

    with Session(deck, run_dir, kit=True) as session:
        bench = Bench(session, vdd)
        bias, match = trim_codes(bench)

        extreme_margins = {}
        for name, values in EXTREMES.items():
            bench.set(**values)
            extreme_margins[name] = trim_match(bench.sweep_match).margin
        bench.set(**NOMINAL, mc=match.code, bc=bias.code)

        resistance = input_resistance(*bench.sweep_match(match.code))
        figures, contributions, total = figures_at_codes(bench, iref)

        # sense mode last, after every figure of the die in use
        ratios = bench.sense_ratios()

    print_trim(bias, match, resistance)
    print(f"code_margin_extremes = {min(extreme_margins.values())}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_sense(bias, ratios)
    print("noise contributors at 1575 MHz (share of output noise power, no induced gate noise):")
    for name, share in largest_contributors(contributions, total):
        print(f"  {name}: {share:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SimulationError, ValueError) as error:
        sys.exit(f"trim: {error}")
