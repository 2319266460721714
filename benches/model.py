import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.model import (BOLTZMANN, T0, BiasModel, DieModel, ModelError, SourceNetwork,  # noqa: E402
                            fit_input_model, fit_noise_parameters, gate_noise_estimate)
from lofnoise.netlist import NetlistError, device_fingers  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, environment  # noqa: E402
from lofnoise.trim import BIAS_START_CODE, TrimError, trim_bias, trim_match  # noqa: E402

# the trim bench beside this script, whose Bench drives the same deck
import trim  # noqa: E402

F0 = rf.CENTRE
TOP = "lofnoise_lna"
INPUT_CASES = ((0, 1.0), (1, 1.0), (2, 1.0), (4, 1.0), (8, 1.0), (15, 1.0), (8, 0.8), (8, 1.2))  # code, bond scale
INPUT_SWEEP = "ac lin 29 1.44g 1.72g"  # where the codes resonate with the board network
# port impedance and Lg scale of the four noise runs; they surround the board's own source
# admittance at the pads, so the fit is used inside its spread
NOISE_SOURCES = ((50, 0.85), (50, 1.15), (25, 1.0), (100, 1.0))
# noise parameters at three codes across the range, quadratic between them, so the trimmed code
# is reached by interpolation as any other
NOISE_CODES = (2, 7, 13)
MATCH_CHECK_CODES = (3, 8, 13)
BOND_EXTREMES = (0.8, 1.2)
NETWORK_RESISTORS = ("rlg_p", "rlg_n", "rbw_p", "rbw_n")
# the core's source damping RC, nominal: xrsnp (res_high_po 5.73 by 0.84 um) and xcsnp (MIM 14.8 by
# 23.6 um at the kit's 2 fF/um^2) in spice/lna_core.spice, which tests/test_posts.py reads
SNUBBER = {"r_snubber": 120.0, "c_snubber": 0.70e-12}
REPLICA_VDS = 1e-3  # for g_d0

DECK = """model bench
.include {header}
.include {netlist}
.include {root}/spice/{top}.spice
.include {root}/benches/board.spice

* SOURCE PORTS
* two noiseless ports in place of the source resistors, driven in antiphase; zport sets their
* impedance for the noise-parameter runs
.param zport=50
vport_p port_p 0 dc 0 ac 0.5 portnum 1 z0 {{zport}}
vport_n port_n 0 dc 0 ac 0.5 180 portnum 2 z0 {{zport}}

* ONE INPUT FINGER
* at the input device's gate-source voltage, for gm over g_d0 (drain at 1 mV and at the pair's own)
.param vgs_replica=0.6 vds_replica=1m
vgs_replica gr 0 {{vgs_replica}}
vds_replica dr 0 {{vds_replica}}
xreplica dr gr 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.end
"""


class Bench(trim.Bench):
    def __init__(self, session, vdd, fingers):
        super().__init__(session, vdd)
        self.fingers = fingers

    # DC

    def input_device(self):
        """gm, Cgs and Vgs of the input pair's p side, summed over its fingers."""
        self.set(vsense=0)
        self.session.command("op")
        names = self.fingers[("lna_core", "xm1p")]
        gm = sum(self.session.expression_value(f"@{name}[gm]") for name in names)
        cgs = -sum(self.session.expression_value(f"@{name}[cgs]") for name in names)
        vgs = self.session.expression_value(f"@{names[0]}[vgs]")
        vds = self.session.expression_value(f"@{names[0]}[vds]")
        return gm, cgs, vgs, vds

    def alpha(self, vgs, vds):
        """gm at the pair's own drain voltage over the channel conductance at zero drain voltage."""
        self.set(vgs_replica=vgs, vds_replica=vds)
        self.session.command("op")
        gm = self.session.expression_value("@m.xreplica.msky130_fd_pr__nfet_01v8[gm]")
        self.set(vds_replica=REPLICA_VDS)
        self.session.command("op")
        gds = self.session.expression_value("@m.xreplica.msky130_fd_pr__nfet_01v8[gds]")
        return gm / gds

    def network(self):
        values = {name: self.session.expression_value(f"@{element}[{parameter}]") for name, element, parameter in (
            ("r_source", "vport_p", "z0"), ("c_block", "cblk_p", "capacitance"), ("l_gate", "lg_p", "inductance"),
            ("r_gate", "rlg_p", "resistance"), ("l_bond", "lbw_p", "inductance"), ("r_bond", "rbw_p", "resistance"))}
        return SourceNetwork(**values)

    def die_side(self):
        return {name: self.session.expression_value(f"@{element}[{parameter}]") for name, element, parameter in (
            ("r_gate", "rg_p", "resistance"), ("l_source", "ls_p", "inductance"),
            ("r_source_loss", "rls_p", "resistance"), ("r_source_wiring", "rsw_p", "resistance"),
            ("c_pad", "cpad_p", "capacitance"),
            ("c_source_pad", "csrc_p", "capacitance"))}

    # AC AND NOISE

    def pad_impedance(self, analysis):
        """One side's impedance into the die at the gate pad, over the sweep."""
        self.session.run(analysis)
        ac = self.session.vectors(["v(pad_p)", "v(pad_n)", "i(vport_p)"])
        return np.real(ac["frequency"]), (ac["v(pad_p)"] - ac["v(pad_n)"]) / (-2 * ac["i(vport_p)"])

    def gain_at_f0(self):
        self.session.run(f"ac lin 1 {F0:.6g} {F0:.6g}")
        ac = self.session.vectors(["v(mg_p)", "v(mg_n)"])
        return complex((ac["v(mg_p)"] - ac["v(mg_n)"])[0])

    def noise_at_f0(self):
        """Output noise density at the mixer gates, and each element's share, V/sqrt(Hz)."""
        return self.session.noise_summary(f"noise v(mg_p,mg_n) vport_p lin 1 {F0:.6g} {F0:.6g} 1")

    def sweep_match(self, code, bond_scale=1.0):
        return super().sweep_match(code, bond_scale=bond_scale, zport=50, lg_scale=1)


def element_noise(values, element):
    matches = [value for name, value in values.items()
               if name.lower() in (f"onoise_{element}", f"onoise.{element}")]
    if len(matches) != 1:
        raise SimulationError(f"the noise run lists {element} {len(matches)} times")
    return matches[0]


def fingers_noise(values, fingers):
    missing = [name for name in fingers if f"onoise.{name}.id" not in values]
    if missing:
        raise SimulationError(f"the noise run lists no channel noise of {missing[0]}")
    return sum(values[f"onoise.{name}.id"] ** 2 for name in fingers)


# FIT

def fit_bias(bench):
    isense = bench.read_isense(BIAS_START_CODE)
    pair = bench.read_pair_in_use(BIAS_START_CODE)
    gm_low = bench.input_device()[0]
    pair_high = bench.read_pair_in_use(BIAS_START_CODE + 1)
    gm_high = bench.input_device()[0]
    exponent = np.log(gm_high / gm_low) / np.log(pair_high / pair)
    dac_gm_over_id = abs(bench.session.expression_value("@m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[gm]")
                         / bench.session.expression_value("@m.xdut.xbias.xmp.msky130_fd_pr__pfet_01v8[id]"))
    bench.set(bc=BIAS_START_CODE)
    return BiasModel(isense_start=isense, pair_over_isense=pair / isense, gm_exponent=float(exponent),
                     pair_gm_over_id=2 * gm_low / pair, dac_gm_over_id=dac_gm_over_id)


def fit_input(bench):
    impedances = {}
    for code, bond_scale in INPUT_CASES:
        bench.set(mc=code, vsense=0, bond_scale=bond_scale, lg_scale=1, zport=50)
        freq, impedances[(code, bond_scale)] = bench.pad_impedance(INPUT_SWEEP)
    bench.set(bond_scale=1)
    side = bench.die_side()
    # the source wiring sits in series with the bond wire's loss, ahead of the source pad
    known = {"r_gate": side["r_gate"], "l_source": side["l_source"],
             "r_source_loss": side["r_source_loss"] + side["r_source_wiring"], **SNUBBER}
    gm = bench.input_device()[0]
    start = {"c_pad": side["c_pad"] + 100e-15, "c_zero": 0.7e-12, "c_bits": (34e-15, 68e-15, 136e-15, 272e-15),
             "gm": gm, "c_source": side["c_source_pad"] + 50e-15, "l_series": 0.1e-9}
    return fit_input_model(freq, impedances, known, start)


def fit_noise(bench, code):
    """Noise parameters at the pads from the four noise runs at one match code."""
    admittances, factors = [], []
    for zport, lg_scale in NOISE_SOURCES:
        bench.set(mc=code, vsense=0, zport=zport, lg_scale=lg_scale, bond_scale=1)
        network = bench.network()
        gain = bench.gain_at_f0()
        values = bench.noise_at_f0()
        network_share = sum(element_noise(values, element) ** 2 for element in NETWORK_RESISTORS)
        die_share = values["onoise_spectrum"] ** 2 - network_share
        z_diff = 2 * network.thevenin(F0)
        factors.append(1 + die_share / (4 * BOLTZMANN * T0 * z_diff.real * abs(gain) ** 2))
        admittances.append(1 / z_diff)
    return fit_noise_parameters(admittances, factors)


def transistor_noise(bench, code, bias_code):
    """Noise factor by the trim bench's method: noiseless 50 ohm ports, the source's 4kT0 100 ohm added."""
    bench.set(mc=code, bc=bias_code, vsense=0, zport=50, lg_scale=1, bond_scale=1)
    gain = bench.gain_at_f0()
    values = bench.noise_at_f0()
    factor = 1 + values["onoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * 100 * abs(gain) ** 2)
    drain = fingers_noise(values, bench.fingers[("lna_core", "xm1p")] + bench.fingers[("lna_core", "xm1n")])
    f_drain = 1 + drain / (4 * BOLTZMANN * T0 * 100 * abs(gain) ** 2)
    return factor, f_drain


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    corner = environment("SIGNOFF_CORNER")
    iref = float(environment("SIGNOFF_IREF"))

    fingers = device_fingers({"lna_core": ("xm1p", "xm1n")}, ROOT / "spice", netlist,
                             ROOT / "spice" / f"{TOP}.spice", TOP)
    deck = run_dir / "model.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, top=TOP))

    with Session(deck, run_dir, kit=True) as session:
        bench = Bench(session, vdd, fingers)
        bench.set(mc=8, bc=BIAS_START_CODE, vsense=0, zport=50, lg_scale=1, bond_scale=1)

        # BIAS MODEL AND ITS TRIM
        bias = fit_bias(bench)
        bias_trim = trim_bias(bias.isense)
        bench.set(bc=bias_trim.code)

        # INPUT MODEL AND ITS TRIM
        input_model, misfit = fit_input(bench)
        network = bench.network()
        model = DieModel(corner=corner, temperature=temperature, iref=iref, network=network, input=input_model, bias=bias,
                         bias_code=bias_trim.code)
        match_trim = trim_match(model.sweep_match)

        # NOISE PARAMETERS AT THREE CODES
        for code in NOISE_CODES:
            model.noise_codes[code] = fit_noise(bench, code)

        # MODEL AGAINST TRANSISTORS
        f_model = 10 ** (model.noise_figure_db(F0, match_trim.code) / 10)
        f_transistors, f_drain = transistor_noise(bench, match_trim.code, bias_trim.code)
        nf_model = 10 * np.log10(f_model)
        nf_transistors = 10 * np.log10(f_transistors)

        _, cgs, vgs, vds = bench.input_device()
        # DIBL lifts gm over g_d0 above 1 in moderate inversion; the estimate holds alpha at its
        # long-channel bound of 1 at most
        alpha_measured = bench.alpha(vgs, vds)
        alpha = min(alpha_measured, 1.0)
        ct = input_model.ct(match_trim.code)
        q_input = 1 / (2 * np.pi * F0 * ct * network.r_source)
        gate_noise = gate_noise_estimate(f_drain, alpha, min(cgs / ct, 1.0), q_input)

        match_errors = {}
        for bond_scale in BOND_EXTREMES:
            for code in MATCH_CHECK_CODES:
                freq, sdd11 = bench.sweep_match(code, bond_scale=bond_scale)
                measured = rf.series_resonance(freq, rf.differential_impedance(sdd11))
                predicted = model.resonance(code, bond_scale=bond_scale)
                match_errors[(code, bond_scale)] = (predicted - measured) / 1e6

    (run_dir / "model.json").write_text(model.to_json())
    noise = model.noise_parameters(match_trim.code)

    print(f"bias_code = {bias_trim.code}")
    print(f"match_code = {match_trim.code}")
    print(f"model_resonance_mhz = {match_trim.resonance / 1e6:.2f}")
    print(f"input_misfit_pct = {100 * misfit:.3f}")
    print(f"ct_pf = {1e12 * ct:.4f}")
    print(f"gm_ms = {1e3 * input_model.gm:.3f}")
    print(f"c_pad_ff = {1e15 * input_model.c_pad:.1f}")
    print(f"fmin_db = {10 * np.log10(noise.fmin):.4f}")
    print(f"rn_ohm = {noise.rn:.3f}")
    print(f"gopt_ms = {1e3 * noise.gopt:.4f}")
    print(f"bopt_ms = {1e3 * noise.bopt:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"nf_transistors_db = {nf_transistors:.4f}")
    print(f"nf_error_db = {abs(nf_model - nf_transistors):.4f}")
    print(f"alpha_measured = {alpha_measured:.4f}")
    print(f"cgs_over_ct = {cgs / ct:.4f}")
    print(f"nf_gate_noise_estimate_db = {10 * np.log10(f_model + gate_noise):.4f}")
    for (code, bond_scale), error in match_errors.items():
        print(f"match_error_mc{code}_bond{round(100 * bond_scale)}_mhz = {error:.2f}")
    print(f"match_error_max_mhz = {max(abs(error) for error in match_errors.values()):.2f}")
    print("noise figures leave out induced gate noise, which ngspice does not carry, except "
          "nf_gate_noise_estimate_db, an estimate")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, NetlistError, SimulationError, TrimError) as error:
        sys.exit(f"model: {error}")
