import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lp_trim import Bench, trim_codes  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, environment  # noqa: E402
from lofnoise.rf import BOLTZMANN, Z0  # noqa: E402
from lofnoise.spectrum import IF_HZ, LO_HZ, RF_HZ, SpectrumError, phasors  # noqa: E402

T0 = 290.0
IMAGE_HZ = LO_HZ - IF_HZ
# the switching waveform's third harmonic converts the bands at 3 LO +- IF with a third of the gain
THIRD_LOW_HZ = 3 * LO_HZ - IF_HZ
THIRD_HIGH_HZ = 3 * LO_HZ + IF_HZ
BANDS = {"rf": RF_HZ, "image": IMAGE_HZ, "third_low": THIRD_LOW_HZ, "third_high": THIRD_HIGH_HZ}
# -50 dBm available from 50 ohm
TONE_EMF_V = 2e-3
SETTLE_S = 300e-9
IF_PERIOD_S = 1 / IF_HZ
SAMPLES = 32768
MAX_STEP_S = 20e-12      # about 32 steps a period of the tone

DECK = """lp noise estimate
.include {header}
.include {netlist}
.include {root}/spice/lofnoise_lp.spice
.include {root}/benches/board_lp.spice

* SOURCE PORT
* 1575.42 MHz of {emf} V EMF behind the port's 50 ohm for the conversion gain; the port carries no
* noise, so the source's own 4kT0 50 ohm is added by the bench
vport port 0 dc 0 ac 1 sin(0 {emf} {rf}) portnum 1 z0 50
vidle idle 0 dc 0 ac 1 portnum 2 z0 50
.end
"""


def static_state(bench, hold_p=0, hold_n=0):
    bench.alter(lo_run=0, hold_p=hold_p, hold_n=hold_n)


def noise_at(session, output, frequency):
    values = session.noise_summary(f"noise {output} vport lin 1 {frequency:.10g} {frequency:.10g} 1")
    return values["onoise_spectrum"] ** 2


def gain_at(session, frequency):
    session.run(f"ac lin 1 {frequency:.10g} {frequency:.10g}")
    return abs(session.vectors(["v(ld)"])["v(ld)"][0])


def conversion_gain(session):
    """IF amplitude over the EMF, one IF period after the LO has run SETTLE_S from a settled start."""
    step = IF_PERIOD_S / SAMPLES
    session.command("save v(if_p) v(if_n)")
    session.run(f"tran {step:.6g} {SETTLE_S + IF_PERIOD_S:.6g} {SETTLE_S:.6g} {MAX_STEP_S:.6g}")
    session.command("linearize v(if_p) v(if_n)")
    wave = session.vectors(["v(if_p)", "v(if_n)"])
    tones = phasors(np.real(wave["time"]), np.real(wave["v(if_p)"] - wave["v(if_n)"]), SETTLE_S, IF_PERIOD_S, [IF_HZ])
    return abs(tones[IF_HZ]) / TONE_EMF_V


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))
    deck = run_dir / "lp_noise.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, emf=TONE_EMF_V, rf=RF_HZ))
    source = 4 * BOLTZMANN * T0 * Z0

    with Session(deck, run_dir, kit=True) as session:
        bias, match = trim_codes(Bench(session))
        session.alter(bc=bias.code, mc=match.code)

        # LNA at ld with both switches off, in every band the mixer converts
        static_state(session)
        at_ld = {}
        gains = {}
        for band, frequency in BANDS.items():
            gains[band] = gain_at(session, frequency)
            at_ld[band] = (noise_at(session, "v(ld)", frequency) + source * gains[band]**2, source * gains[band]**2)

        # IF nodes with each switch held on
        if_nodes = []
        for hold_p, hold_n in ((1, 0), (0, 1)):
            static_state(session, hold_p, hold_n)
            if_nodes.append(noise_at(session, "v(if_p, if_n)", IF_HZ))
        if_noise = float(np.mean(if_nodes))

        # conversion with the LO running
        session.alter(lo_run=1, hold_p=0, hold_n=0)
        conversion = conversion_gain(session)
    rf_gain = gains["rf"]

    # ld to the IF, from the transient's conversion over the LNA's small-signal gain at RF
    to_if = conversion / rf_gain
    total = to_if**2 * (at_ld["rf"][0] + at_ld["image"][0])
    total += if_noise
    total += (to_if / 3) ** 2 * (at_ld["third_low"][0] + at_ld["third_high"][0])
    from_source = to_if**2 * (at_ld["rf"][1] + at_ld["image"][1])

    print(f"bias_code = {bias.code}")
    print(f"match_code = {match.code}")
    print("estimate: ngspice has no periodic noise, so the mixer's noise is built from .noise in static states")
    print(f"conversion_gain_emf_db = {20 * np.log10(conversion):.4f}")
    print(f"ld_to_if_db = {20 * np.log10(to_if):.4f}")
    for band, (noise, own) in at_ld.items():
        print(f"ld_noise_{band}_nv = {1e9 * np.sqrt(noise):.4f}")
    print(f"if_nodes_noise_nv = {1e9 * np.sqrt(if_noise):.4f}")
    print(f"if_share_pct = {100 * if_noise / total:.2f}")
    print(f"nf_fe_dsb_db = {10 * np.log10(total / from_source):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpectrumError, ValueError) as error:
        sys.exit(f"lp_noise: {error}")
