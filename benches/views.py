import argparse
import datetime
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import trim  # noqa: E402
from lofnoise import rf  # noqa: E402
from lofnoise.corners import kit_root, locked_corners, prepare, run  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, printed_values  # noqa: E402
from lofnoise.touchstone import write_touchstone  # noqa: E402
from lofnoise.model import DieModel, ModelError  # noqa: E402
from lofnoise.views import (CODES, NOISE_FIGURE, NOISE_PARAMETERS, RESPONSE, SPARAMETERS, ViewError, write_codes,  # noqa: E402
                            write_table)

LIMITS = ROOT / "signoff" / "lna.limits.toml"
BOARD = ROOT / "benches" / "board.spice"
BOARD_NETWORK = ROOT / "benches" / "board_network.spice"
PYTHON = str(ROOT / ".venv" / "bin" / "python")

RESPONSE_SWEEP = "lin 161 1.2g 2.0g"
SPARAMETER_SWEEP = "sp lin 591 0.1g 6.0g"
NETLIST = "lna_core extracted from its layout (C only), other cells schematic (spice/)"
# The views repeat the trim bench's figures at 1575 MHz, so they must agree with its printout. The
# 4-port view with the board network in front of its pads must give the board's Sdd11, less the
# little that the mixer load in place of 50 ohm moves it through the reverse gain.
AGREEMENT_DB = 0.01
CASCADE_LIMIT = 0.01

# MACRO ENVIRONMENT
# The 4-port view keeps every element of the bench environment except the board's input network
# up to the gate pads and the mixer input stage. The pad capacitance and finger gate resistance
# stay, on the die side of the ports.
BOARD_ONLY = ("cblk_p", "lg_p", "rlg_p", "lbw_p", "rbw_p", "cblk_n", "lg_n", "rlg_n", "lbw_n", "rbw_n")
MIXER = ("vmix", "vmixg", "xcmix_p", "xcmix_n", "rmixg_p", "rmixg_n", "xmix_p", "xmix_n",
         "rmixd_p", "rmixd_n", "imix")
REMOVED_NODES = ("port_p", "port_n", "lg_p", "lg_n", "lgr_p", "lgr_n", "bw_p", "bw_n", "bwr_p", "bwr_n",
                 "mg_p", "mg_n", "md_p", "md_n", "mix_tail", "mix_bias", "vdd_mix")
PORTS = (("pad_p", "vdc_pad_p"), ("pad_n", "vdc_pad_n"), ("rf_out_p", "vdc_out_p"), ("rf_out_n", "vdc_out_n"))
# Every port drives its node through z0 in every analysis. The bias is first read with the ports
# at 1 Gohm, then each port is set to that level at 50 ohm, so no port draws bias current.
OPEN_Z0 = 1e9
BIAS_CURRENT_LIMIT = 1e-6
PAIR_CHANGE_LIMIT = 1e-3


@dataclass(frozen=True)
class BoardView:
    frequency: np.ndarray
    gain_db: np.ndarray
    sdd11: np.ndarray
    nf_db: np.ndarray
    series: np.ndarray          # board network of each side, port to pad, one column a side


@dataclass(frozen=True)
class SparameterView:
    network: skrf.Network
    levels: dict                # port dc levels, V
    pair: float                 # pair current with the ports on, A


SPARAMETER_DECK = """views: lofnoise_lna 4-port S-parameters at the gate pads and the follower outputs
.include {header}
.include {netlist}
.include {root}/spice/lofnoise_lna.spice
.include {environment}

* PORTS
.param zport={open_z0:g} {levels}
{ports}
.end
"""


def logical_cards(text):
    """(name, physical lines) of each card, continuations kept with their card."""
    cards = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and cards:
            cards[-1][1].append(line)
            continue
        words = line.split()
        name = words[0].lower() if words and not line.lstrip().startswith("*") else ""
        cards.append((name, [line]))
    return cards


def macro_environment(board_text, network_text):
    """The bench environment with the board's input network and the mixer taken out."""
    removed = set(BOARD_ONLY + MIXER)
    cards = []
    for name, lines in logical_cards(board_text):
        if name != ".include":
            cards.append((name, lines))
        elif lines[0].split()[1:] == [BOARD_NETWORK.name]:
            cards += logical_cards(network_text)
        else:
            raise SimulationError(f"{BOARD.name} includes {lines[0].split()[1:]}, expected {BOARD_NETWORK.name}")

    found = [name for name, _ in cards if name in removed]
    missing = sorted(removed - set(found))
    repeated = sorted({name for name in found if found.count(name) > 1})
    if missing or repeated:
        raise SimulationError("the bench environment does not hold each removed element once: "
                              f"missing {missing}, repeated {repeated}")

    kept = [(name, lines) for name, lines in cards if name not in removed]
    for name, lines in kept:
        if not name or name.startswith("."):
            continue
        nodes = set(" ".join(lines).replace("+", " ").lower().split()[1:])
        dangling = nodes & set(REMOVED_NODES)
        if dangling:
            raise SimulationError(f"{name} still reaches the removed nodes {sorted(dangling)}")
    heading = [f"* {BOARD.name} and {BOARD_NETWORK.name} without " + " ".join(sorted(removed))]
    return "\n".join(heading + [line for _, lines in kept for line in lines]) + "\n"


# TRIM

def trim_codes(corner, folder, combined):
    environment = prepare(corner, folder, combined)
    stdout, _ = run([PYTHON, str(ROOT / "benches" / "trim.py")], folder, environment, "command", cwd=ROOT)
    values = printed_values(stdout)
    for name in ("bias_code", "match_code", "trim_accepted", "gain_db", "nf_db", "s11_db"):
        if name not in values:
            raise SimulationError(f"the trim at {corner.name} printed no {name}")
    if values["trim_accepted"] != 1:
        raise SimulationError(f"the trim rejects the die at {corner.name}, see {folder / 'command.log'}")
    return int(values["bias_code"]), int(values["match_code"]), values


# NOISE PARAMETERS
# The model bench fits them at the pads from four noise runs at each of three match codes, with
# the macro at the bias code that its own trim picks.

def noise_view(corner, folder, combined):
    environment = prepare(corner, folder, combined)
    run([PYTHON, str(ROOT / "benches" / "model.py")], folder, environment, "command", cwd=ROOT)
    try:
        return DieModel.from_json((folder / "model.json").read_text())
    except OSError as error:
        raise SimulationError(f"the model bench at {corner.name} left no model.json: {error.strerror}") from None


# BOARD VIEWS
# The trim bench's own deck, so gain, Sdd11 and noise figure come from the whole bench environment.

def keep_transcript(session, folder):
    lines = []
    for command, output in session.transcript:
        lines += [f"> {command}", *output]
    (Path(folder) / "session.log").write_text("\n".join(lines) + "\n")


def device_value(session, device, parameter):
    return session.expression_value(f"@{device}[{parameter}]")


def board_series(session, frequency):
    """Impedance of each side's board network from its port to the gate pad, from the deck's own values."""
    omega = 2 * np.pi * np.asarray(frequency)
    sides = []
    for side in ("p", "n"):
        block = device_value(session, f"cblk_{side}", "capacitance")
        inductance = device_value(session, f"lg_{side}", "inductance") + device_value(session, f"lbw_{side}", "inductance")
        resistance = device_value(session, f"rlg_{side}", "resistance") + device_value(session, f"rbw_{side}", "resistance")
        sides.append(1 / (1j * omega * block) + 1j * omega * inductance + resistance)
    return np.array(sides).T


def board_views(corner, codes, folder, combined):
    environment = prepare(corner, folder, combined)
    deck = folder / "board.sp"
    deck.write_text(trim.DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                     root=ROOT))
    with Session(deck, folder, kit=True) as session:
        try:
            return measure_board(session, corner, codes)
        finally:
            keep_transcript(session, folder)


def measure_board(session, corner, codes):
    bias_code, match_code = codes
    bench = trim.Bench(session, corner.vdd)
    bench.set(bc=bias_code, mc=match_code, vsense=0)

    sp_frequency, sdd11 = bench.sweep_match(match_code)

    session.run(f"ac {RESPONSE_SWEEP}")
    ac = session.vectors(["v(mg_p)", "v(mg_n)", "v(pad_p)", "v(pad_n)"])
    frequency = np.real(ac["frequency"])
    v_out = ac["v(mg_p)"] - ac["v(mg_n)"]
    gain = rf.gain_db(v_out, ac["v(pad_p)"] - ac["v(pad_n)"])

    # noiseless ports: the output noise is referred to the EMF, and the source's 4kT0 100 ohm is added
    noise = session.noise(f"noise v(mg_p,mg_n) vport_p {RESPONSE_SWEEP}", names=("onoise_spectrum",))
    nf = rf.noise_figure_db(np.real(noise["onoise_spectrum"]) / np.abs(v_out), includes_source=False)

    for name, other in (("sp", sp_frequency), ("noise", np.real(noise["frequency"]))):
        if other.size != frequency.size or not np.allclose(other, frequency, rtol=1e-9):
            raise SimulationError(f"the {name} sweep does not run on the ac sweep's frequencies")
    return BoardView(frequency, gain, sdd11, nf, board_series(session, frequency))


# 4-PORT VIEW

def sparameter_view(corner, codes, folder, combined):
    environment = prepare(corner, folder, combined)
    macro = folder / "macro_environment.spice"
    macro.write_text(macro_environment(BOARD.read_text(), BOARD_NETWORK.read_text()))
    levels = " ".join(f"{level}=0" for _, level in PORTS)
    ports = "\n".join(f"vport{number} {node} 0 dc {{{level}}} ac 1 portnum {number} z0 {{zport}}"
                      for number, (node, level) in enumerate(PORTS, start=1))
    deck = folder / "sparameters.sp"
    deck.write_text(SPARAMETER_DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                           root=ROOT, environment=macro, open_z0=OPEN_Z0, levels=levels, ports=ports))
    with Session(deck, folder, kit=True) as session:
        try:
            return measure_sparameters(session, corner, codes)
        finally:
            keep_transcript(session, folder)


def measure_sparameters(session, corner, codes):
    bias_code, match_code = codes
    bench = trim.Bench(session, corner.vdd)
    bench.set(bc=bias_code, mc=match_code, vsense=0)
    session.command("op")
    open_levels = {level: session.value(f"v({node})") for node, level in PORTS}
    open_pair = session.value("i(ls_p)") + session.value("i(ls_n)")

    session.alter(zport="50", **{level: f"{value:.9g}" for level, value in open_levels.items()})
    session.command("op")
    currents = [abs(session.value(f"i(vport{number})")) for number in range(1, len(PORTS) + 1)]
    pair = session.value("i(ls_p)") + session.value("i(ls_n)")
    if max(currents) > BIAS_CURRENT_LIMIT or abs(pair / open_pair - 1) > PAIR_CHANGE_LIMIT:
        raise SimulationError(f"the 50 ohm ports move the bias at {corner.name}: port currents "
                              f"{', '.join(f'{current:.3g}' for current in currents)} A, pair {pair:.6g} "
                              f"against {open_pair:.6g} A")

    session.run(SPARAMETER_SWEEP)
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    return SparameterView(rf.network_from_sp(session.vectors(names)), open_levels, pair)


def board_sdd11(network, series):
    """Sdd11 at the board's 50 ohm ports from the 4-port view: ports 3 and 4 stay on 50 ohm, and each
    side's board network (series, one column a side) is added in front of its pad."""
    identity = np.eye(2)
    s = network.s[:, :2, :2]
    z = rf.Z0 * (identity + s) @ np.linalg.inv(identity - s)
    z = z + series[:, :, np.newaxis] * identity
    board = (z - rf.Z0 * identity) @ np.linalg.inv(z + rf.Z0 * identity)
    return rf.sdd11(skrf.Network(frequency=network.frequency, s=board, z0=rf.Z0))


# FILES

def run_name():
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{stamp}, outside git"
    return f"{stamp} at {commit}" + (" with local changes" if changed else "")


def corner_words(corner):
    return (f"{corner.name} ({corner.process} devices, {corner.passives} res and cap, {corner.vdd:g} V, "
            f"{corner.temp:g} C, iref {corner.iref * 1e6:g} uA)")


def write_noise_parameters(corner, codes, model, folder, settings):
    bias_code, match_code = codes
    noise = model.noise_parameters(match_code)
    zopt = 1 / noise.yopt
    nf_board = float(model.noise_figure_db(rf.CENTRE, match_code))
    write_table(folder / NOISE_PARAMETERS, {
        "frequency_hz": [rf.CENTRE], "fmin_db": [10 * np.log10(noise.fmin)], "rn_ohm": [noise.rn],
        "gopt_ms": [1e3 * noise.gopt], "bopt_ms": [1e3 * noise.bopt], "zopt_real_ohm": [zopt.real],
        "zopt_imag_ohm": [zopt.imag], "nf_board_db": [nf_board]}, settings, [
        f"Noise model at {corner_words(corner)}, match code {match_code}, at the gate pads, differential.",
        f"Fitted by benches/model.py at bias code {model.bias_code} from .noise runs at four source admittances "
        f"at each of match codes {', '.join(str(code) for code in sorted(model.noise_codes))}, quadratic between them.",
        "F = Fmin + (Rn / Gs) |Ys - Yopt|^2 with Ys the source admittance at the pads; nf_board_db is the",
        "model's noise figure through the board's input network (Lg at Q 40, the gate bond wire) from 100 ohm.",
        "ngspice carries no induced gate noise, so these parameters leave it out.",
    ] + ([] if model.bias_code == bias_code else [
        f"The transistors' trim picked bias code {bias_code}, the model's own trim {model.bias_code}."]))


def write_views(corner, codes, board, sparameters, folder, run_id, model):
    bias_code, match_code = codes
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"corner": corner.name, "bias_code": bias_code, "match_code": match_code,
                "netlist": NETLIST, "run": run_id, "generator": "benches/views.py (make views)"}
    conditions = f"Transistors at {corner_words(corner)}, at the codes of the trim bench run on the transistors."

    write_table(folder / RESPONSE, {"frequency_hz": board.frequency, "gain_db": board.gain_db,
                                    "sdd11_db": 20 * np.log10(np.abs(board.sdd11))}, settings, [
        conditions,
        "gain_db is the differential mixer-gate voltage over the differential pad voltage, with the whole bench",
        "environment of benches/board.spice in place, as in the trim bench.",
        "sdd11_db is the differential reflection at the board's two 50 ohm ports, referred to 100 ohm.",
    ])
    write_table(folder / NOISE_FIGURE, {"frequency_hz": board.frequency, "nf_db": board.nf_db}, settings, [
        conditions,
        "nf_db is taken from .noise as in the trim bench. The ports are noiseless, the output noise at the",
        "mixer gates is referred to the source EMF, and the source's 4kT0 100 ohm is added at T0 = 290 K.",
        "ngspice carries no induced gate noise, so this noise figure leaves it out.",
    ])
    write_noise_parameters(corner, codes, model, folder, settings)
    (folder / "model.json").write_text(model.to_json())
    write_codes(folder / CODES, bias_code, match_code, [
        f"trimmed codes at {corner.name}, from the trim bench on the transistors",
        f"netlist: {NETLIST}",
        f"views run {run_id}",
    ])

    ports = ", ".join(f"{number} {node}" for number, (node, _) in enumerate(PORTS, start=1))
    bias = ", ".join(f"{node} {sparameters.levels[level]:.4f} V" for node, level in PORTS)
    network = sparameters.network
    write_touchstone(folder / SPARAMETERS, network.f, network.s, z0=rf.Z0, comments=[
        "lofnoise_lna 4-port S-parameters, single-ended, 50 ohm at every port",
        f"corner: {corner_words(corner)}",
        f"codes: bias_code {bias_code}, match_code {match_code}, from the trim bench run on the transistors",
        f"netlist: {NETLIST}",
        f"ports: {ports}",
        "ports 1 and 2 sit on the die side of the gate bond wires, with the pad capacitance and the finger",
        "gate resistance inside the network",
        "in place: the bench's source bond wires and source pads, supply bond wires and pad, load inductors",
        "and iref mirror (benches/board.spice); no board input network and no mixer input stage",
        f"bias: each port held at its node's open-circuit level ({bias}), pair current {sparameters.pair * 1e3:.4f} mA",
        f"generator: benches/views.py (make views), views run {run_id}",
    ])


def check_agreement(corner, board, sparameters, values):
    """Gain, NF and worst in-band Sdd11 at 1575 MHz, after checking them against the trim bench's
    printout and the 4-port view against the board's Sdd11."""
    frequency = board.frequency
    centre = int(np.argmin(np.abs(frequency - rf.CENTRE)))
    if abs(frequency[centre] - rf.CENTRE) > 1.0:
        raise SimulationError("the response sweep misses 1575 MHz")
    band_s11 = rf.worst_s11_db(frequency, board.sdd11)
    for name, view, printed in (("gain_db", board.gain_db[centre], values["gain_db"]),
                                ("nf_db", board.nf_db[centre], values["nf_db"]), ("s11_db", band_s11, values["s11_db"])):
        if abs(view - printed) > AGREEMENT_DB:
            raise SimulationError(f"{name} at {corner.name}: the views give {view:.4f}, the trim bench {printed:.4f}")

    network = sparameters.network
    shared = np.isclose(network.f[:, np.newaxis], frequency[np.newaxis, :], rtol=0, atol=1.0)
    view_points, board_points = np.nonzero(shared)
    if view_points.size < frequency.size // 4:
        raise SimulationError("the 4-port sweep shares too few frequencies with the response sweep")
    cascade = board_sdd11(network[view_points], board.series[board_points])
    difference = float(np.max(np.abs(cascade - board.sdd11[board_points])))
    if difference > CASCADE_LIMIT:
        raise SimulationError(f"the 4-port view behind the board network misses the board's Sdd11 by {difference:.4f}")
    return board.gain_db[centre], board.nf_db[centre], band_s11, difference


def main(argv=None):
    corners = locked_corners(LIMITS)
    parser = argparse.ArgumentParser(description="S-parameter, response and noise views per corner at the trimmed codes")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in corners],
                        help="one corner (repeatable); every corner of the limits file by default")
    parser.add_argument("--out", default=str(ROOT / "build" / "views"))
    parser.add_argument("-j", "--jobs", type=int, default=1, help="corners run at once, one ngspice each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
    out = Path(args.out).resolve()
    combined = kit_root()
    run_id = run_name()
    print(f"views run {run_id}", flush=True)

    def one(corner):
        start = time.monotonic()
        folder = out / corner.name
        runs = out / "runs" / corner.name
        for stale in (folder, runs):
            shutil.rmtree(stale, ignore_errors=True)
        try:
            bias_code, match_code, values = trim_codes(corner, runs / "trim", combined)
            codes = (bias_code, match_code)
            board = board_views(corner, codes, runs / "board", combined)
            sparameters = sparameter_view(corner, codes, runs / "sparameters", combined)
            model = noise_view(corner, runs / "model", combined)
            gain, nf, s11, difference = check_agreement(corner, board, sparameters, values)
            write_views(corner, codes, board, sparameters, folder, run_id, model)
        except (SimulationError, ViewError, ModelError, ValueError) as error:
            print(f"{corner.name}: {error}", flush=True)
            return False
        print(f"{corner.name}: bias_code {bias_code}, match_code {match_code}, gain {gain:.2f} dB and NF "
              f"{nf:.2f} dB at 1575 MHz, worst in-band Sdd11 {s11:.2f} dB, "
              f"4-port view behind the board within {difference:.4f} of its Sdd11, {time.monotonic() - start:.0f} s, "
              f"views in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}", flush=True)
        return True

    # every corner runs in its own folders, so corners may run at once under one run name
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        passed = list(pool.map(one, chosen))
    failed = [corner.name for corner, ok in zip(chosen, passed) if not ok]
    if failed:
        print(f"views: no views at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
