import argparse
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from lofnoise.model import DieModel, ModelError  # noqa: E402
from mismatch_record import sample_logs  # noqa: E402
from views import run_name  # noqa: E402
from lofnoise.ngspice import SimulationError, printed_values  # noqa: E402
from lofnoise.trim import (BIAS_DAC_LAW, BIAS_NOMINAL, BIAS_SENSE_RATIO, MATCH_START_CODE, MATCH_TARGET,  # noqa: E402
                           MATCH_TOP_CODE, TrimError, sense_error_pct, trim_bias, trim_match)

LIMITS = ROOT / "signoff" / "lna.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RECORD = ROOT / "doc" / "montecarlo.rst"
DIES = 10_000
SEED = 1575

# SPREADS
LG_TOLERANCE = 0.05            # uniform
BOND_TOLERANCE = 0.20          # uniform, every bond wire of a die together
IREF_NOMINAL = 100e-6
IREF_TOLERANCE = 0.15          # uniform about nominal, whatever the corner
# the kit's MIM corners sit 11.5% either side of nominal (sw_cap_mim_ca), taken as 3 sigma about
# the sampled corner's own value
MIM_SIGMA = 0.115 / 3

# the kit's Pelgrom coefficients of Vth, V um (sw_mm_vth0_* in models_global.spice)
NFET_AVT = 3.356e-3
PFET_AVT = 5.856e-3
PAIR_AREA = 2 * 240 * 0.15     # um^2, both input devices
MB_AREA = 120 * 0.15
DAC_LENGTH = 2.0
DAC_FINGER_WIDTH = 8.0
DAC_MIRROR_FINGERS = 38
# DAC groups as spice/lna_bias.spice draws them: fingers, and the bits that turn the group on
DAC_GROUPS = ((299, ()), (21, (0,)), (43, (1,)), (93, (2,)), (3, (0, 1)), (7, (0, 2)), (14, (1, 2)))

# SENSE SAMPLES
SENSE_FIGURES = tuple(f"sense_ratio_bc{code}" for code in range(len(BIAS_DAC_LAW)))


class SenseError(ValueError):
    pass


@dataclass(frozen=True)
class Die:
    corner: str
    lg_scale: float
    bond_scale: float
    iref_scale: float
    mim_scale: float
    sense_sample: str              # the trim bench's sample whose sense ratios the die takes
    sense_ratios: tuple            # isense in sense mode over the pair in use, bc 0 to 7
    common_offset: float           # MB against the pair, and the DAC's mirror, shared by every code
    group_offsets: tuple           # one per DAC group


def read_sense_samples(runs):
    """Sense ratios at every bias code of each mismatch sample, by corner.

    runs are --out folders of `signoff sim signoff/lna.toml trim --samples N`. The nominal dies
    in the same folders are left out, and every sample must have printed all eight ratios.
    """
    samples = {}
    for run in runs:
        try:
            logs = sample_logs(run)
        except SimulationError as error:
            raise SenseError(str(error)) from None
        for corner, _, log in logs:
            try:
                values = printed_values(log.read_text().splitlines())
            except OSError as error:
                raise SenseError(f"can't read {log}: {error.strerror}") from None
            except SimulationError as error:
                raise SenseError(f"{log}: {error}") from None
            missing = [name for name in SENSE_FIGURES if name not in values]
            if missing:
                raise SenseError(f"{log} gives no {', '.join(missing)}")
            ratios = tuple(values[name] for name in SENSE_FIGURES)
            if not all(np.isfinite(ratio) and ratio > 0 for ratio in ratios):
                raise SenseError(f"{log} gives a sense ratio that is not a positive number")
            samples.setdefault(corner, {})[str(log.parent)] = ratios
    absent = [corner for corner in CORNERS if corner not in samples]
    if absent:
        raise SenseError(f"no mismatch samples of the trim bench at {', '.join(absent)} in {', '.join(map(str, runs))}")
    return {corner: samples[corner] for corner in CORNERS}


def pelgrom(avt, area):
    return avt / np.sqrt(area)


def draw_dies(models, sense_samples, count, seed):
    generator = np.random.default_rng(seed)
    dies = []
    for _ in range(count):
        corner = CORNERS[generator.integers(len(CORNERS))]
        bias = models[corner].bias
        names = sorted(sense_samples[corner])
        sense_sample = names[generator.integers(len(names))]
        common = np.hypot(bias.pair_gm_over_id * np.hypot(pelgrom(NFET_AVT, MB_AREA), pelgrom(NFET_AVT, PAIR_AREA)),
                          bias.dac_gm_over_id * pelgrom(PFET_AVT, DAC_MIRROR_FINGERS * DAC_FINGER_WIDTH * DAC_LENGTH))
        groups = tuple(generator.normal(0.0, bias.dac_gm_over_id * pelgrom(PFET_AVT, fingers * DAC_FINGER_WIDTH * DAC_LENGTH))
                       for fingers, _ in DAC_GROUPS)
        dies.append(Die(
            corner=corner,
            lg_scale=1 + generator.uniform(-LG_TOLERANCE, LG_TOLERANCE),
            bond_scale=1 + generator.uniform(-BOND_TOLERANCE, BOND_TOLERANCE),
            iref_scale=IREF_NOMINAL * (1 + generator.uniform(-IREF_TOLERANCE, IREF_TOLERANCE)) / models[corner].iref,
            mim_scale=generator.normal(1.0, MIM_SIGMA),
            sense_sample=sense_sample,
            sense_ratios=sense_samples[corner][sense_sample],
            common_offset=generator.normal(0.0, common),
            group_offsets=groups,
        ))
    return dies


# ONE DIE

def dac_factor(die, code):
    """DAC current against its drawn finger count, with each group's own offset."""
    on = [(fingers, offset) for (fingers, bits), offset in zip(DAC_GROUPS, die.group_offsets)
          if all((code >> bit) & 1 for bit in bits)]
    drawn = sum(fingers for fingers, _ in on)
    if drawn != BIAS_DAC_LAW[code]:
        raise ModelError(f"the DAC groups give {drawn} fingers at bc {code}, the law {BIAS_DAC_LAW[code]}")
    return sum(fingers * (1 + offset) for fingers, offset in on) / drawn


def trim_die(model, die):
    bias_model = model.bias

    def read_isense(code):
        return bias_model.isense(code, die.iref_scale) * (1 + die.common_offset) * dac_factor(die, code)

    # MB and the DAC only move the code, and the pair follows isense through the sample's sense ratio
    bias = trim_bias(read_isense)
    pair = bias.current / die.sense_ratios[bias.code]
    pair_at_fit = bias_model.isense(model.bias_code) * bias_model.pair_over_isense
    scales = {"lg_scale": die.lg_scale, "bond_scale": die.bond_scale, "mim_scale": die.mim_scale,
              "gm_scale": (pair / pair_at_fit) ** bias_model.gm_exponent}

    untrimmed = model.resonance(MATCH_START_CODE, **scales)
    match = trim_match(lambda code: model.sweep_match(code, **scales))
    return {
        "bias_code": bias.code,
        "bias_clamp": bias_clamp(bias),
        "sense_error_pct": sense_error_pct(die.sense_ratios[bias.code]),
        "match_code": match.code,
        "error_before_mhz": (untrimmed - MATCH_TARGET) / 1e6,
        "error_after_mhz": (match.resonance - MATCH_TARGET) / 1e6,
        "s11_db": match.s11_db,
        "nf_db": float(model.noise_figure_db(MATCH_TARGET, match.code, die.lg_scale, die.bond_scale)),
        "bias_error_pct": 100 * (pair / BIAS_NOMINAL - 1),
        "accepted": bias.accepted and match.accepted,
        "reason": "; ".join(reason for reason in (bias.reason, match.reason) if reason),
    }


def bias_clamp(bias):
    """The end code at which the bias trim ran out of range, or None."""
    top = len(BIAS_DAC_LAW) - 1
    target = BIAS_NOMINAL * BIAS_SENSE_RATIO
    if bias.code == 0 and bias.current > target:
        return 0
    if bias.code == top and bias.current < target:
        return top
    return None


# RECORD

def limits():
    locked = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"s11_db": locked["s11"]["max"], "nf_db": locked["nf"]["max"], "bias_error_pct": locked["bias"]["max"]}


def histogram(values, top):
    counts = np.bincount(np.asarray(values, dtype=int), minlength=top + 1)
    return [int(count) for count in counts]


def statistics(values):
    values = np.asarray(values, dtype=float)
    return f"mean {np.mean(values):+.2f}, sigma {np.std(values):.2f}, worst {values[np.argmax(np.abs(values))]:+.2f}"


def write_dies(path, dies, results):
    names = ("corner", "lg_scale", "bond_scale", "iref_scale", "mim_scale", "bias_code", "match_code",
             "error_before_mhz", "error_after_mhz", "s11_db", "nf_db", "sense_error_pct", "bias_error_pct",
             "accepted")
    lines = ["# generated by benches/montecarlo.py (make montecarlo); one die a line, model figures",
             " ".join(names)]
    for die, result in zip(dies, results):
        row = [die.corner, f"{die.lg_scale:.5f}", f"{die.bond_scale:.5f}", f"{die.iref_scale:.5f}", f"{die.mim_scale:.5f}",
               str(result["bias_code"]), str(result["match_code"]), f"{result['error_before_mhz']:.3f}",
               f"{result['error_after_mhz']:.3f}", f"{result['s11_db']:.3f}", f"{result['nf_db']:.4f}",
               f"{result['sense_error_pct']:.4f}", f"{result['bias_error_pct']:.4f}", str(int(result["accepted"]))]
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")


def sense_rows(sense_samples):
    """Sense error of the trim bench's samples, over every bias code, by corner."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Samples",
        "     - Mean (%)",
        "     - Sigma (%)",
        "     - Least (%)",
        "     - Greatest (%)",
    ]
    for corner, samples in sense_samples.items():
        errors = np.array([sense_error_pct(ratio) for ratios in samples.values() for ratio in ratios])
        lines += [f"   * - {corner}", f"     - {len(samples)}", f"     - {np.mean(errors):+.3f}",
                  f"     - {np.std(errors):.3f}", f"     - {np.min(errors):+.3f}", f"     - {np.max(errors):+.3f}"]
    return lines


def record(count, dies, results, failures, sources, sense_sources, sense_samples, seconds, bounds, run_id=""):
    """The record over every die drawn; a die whose trim stopped meets no limit."""
    top = len(BIAS_DAC_LAW) - 1
    bias_codes = histogram([r["bias_code"] for r in results], top)
    clamps = {code: sum(r["bias_clamp"] == code for r in results) for code in (0, top)}
    match_codes = histogram([r["match_code"] for r in results], MATCH_TOP_CODE)
    # yields over every die drawn
    yields = {
        "S11 at most {:g} dB".format(bounds["s11_db"]): sum(r["s11_db"] <= bounds["s11_db"] for r in results),
        "noise figure at most {:g} dB (no induced gate noise)".format(bounds["nf_db"]):
            sum(r["nf_db"] <= bounds["nf_db"] for r in results),
        "bias error within {:g}%".format(bounds["bias_error_pct"]):
            sum(abs(r["bias_error_pct"]) <= bounds["bias_error_pct"] for r in results),
        "trim accepts the die": sum(r["accepted"] for r in results),
    }
    lines = [
        "Monte Carlo of the trim",
        "=======================",
        "",
        "Generated by ``benches/montecarlo.py`` (``make montecarlo``)" + (f", run {run_id}" if run_id else "")
        + ". The trim of lofnoise/trim.py runs",
        f"on the noise and match model of {count:,} dies drawn with seed {SEED}. Every figure here is a",
        "model figure. The model of each corner comes from one run of the model bench",
        "(``signoff sim signoff/lna.toml model``, in ``make montecarlo``) with lna_core extracted:",
        "",
    ]
    lines += [f"- {corner}: ``{source}``" for corner, source in sources.items()]
    lines += [
        "",
        *textwrap.wrap(
            "Each die takes one of the four corners at random, Lg within +-5%, all its bond wires within "
            "+-20% together, iref within +-15% of 100 uA whatever the corner (all uniform), and the MIM "
            f"capacitance with a sigma of {100 * MIM_SIGMA:.2f}% about its corner (the kit's MIM corners at "
            "3 sigma). The offsets of MB against the pair and of each DAC group follow the kit's Pelgrom coefficients of Vth "
            f"({1e3 * NFET_AVT:.3f} mV um nfet, {1e3 * PFET_AVT:.3f} mV um pfet) times gm/Id from the model "
            "bench. They move isense and the pair together, so they only move the bias code. The trim reads "
            "the pair itself, and the pair current after the trim is isense at the chosen code over the "
            "sense ratio (isense in sense mode over the pair in use) of one mismatch sample of the trim bench "
            "at the die's corner, drawn at random. Codes, errors and figures below are over the "
            f"{count - len(failures):,} dies whose trim finished; {len(failures)} stopped with an error and "
            "count against every yield. The noise figure holds the corner's noise parameters at the die's "
            "match code, so it carries no induced gate noise and no spread of the devices' own noise. "
            f"The run took {seconds:.1f} s of processor time on one core.", 96),
        "",
        "Sense error",
        "-----------",
        "",
        *textwrap.wrap(
            "The sense error is isense over BIAS_SENSE_RATIO "
            f"({BIAS_SENSE_RATIO:g}) against the pair current in use at the same bias code, over every "
            "code of each sample. The samples are those of the trim bench (``signoff sim signoff/lna.toml "
            "trim --samples N``, the tool's fixed seeds) in:", 96),
        "",
        *[f"- ``{source}``" for source in sense_sources],
        "",
        *sense_rows(sense_samples),
        "",
        "Match frequency error",
        "---------------------",
        "",
        f"- before trim, at mc {MATCH_START_CODE}: "
        + statistics([r["error_before_mhz"] for r in results]) + " MHz",
        "- after trim: " + statistics([r["error_after_mhz"] for r in results]) + " MHz",
        "",
        "Codes",
        "-----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Bias code dies",
        "     - Match code dies",
    ]
    for code in range(MATCH_TOP_CODE + 1):
        bias = str(bias_codes[code]) if code < len(bias_codes) else ""
        lines += [f"   * - {code}", f"     - {bias}", f"     - {match_codes[code]}"]
    lines += [
        "",
        f"At the ends: bc 0 holds {bias_codes[0]} dies and bc {top} holds {bias_codes[-1]}; "
        f"mc 0 holds {match_codes[0]} and mc {MATCH_TOP_CODE} holds {match_codes[-1]}. The bias code is clamped, "
        f"with isense still beyond the target, at bc 0 in {clamps[0]} dies and at bc {top} in {clamps[top]}.",
        "",
        "Yields",
        "------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Limit",
        "     - Dies that meet it",
        "     - Yield",
    ]
    for name, met in yields.items():
        lines += [f"   * - {name}", f"     - {met:,} of {count:,}", f"     - {100 * met / count:.2f}%"]
    lines += [
        "",
        f"- S11: " + statistics([r["s11_db"] for r in results]) + " dB",
        f"- noise figure: " + statistics([r["nf_db"] for r in results]) + " dB",
        f"- sense error at the chosen code: " + statistics([r["sense_error_pct"] for r in results]) + "%",
        f"- bias error: " + statistics([r["bias_error_pct"] for r in results]) + "%",
        "",
        "Failures",
        "--------",
        "",
    ]
    rejected = [(index, r) for index, r in enumerate(results) if not r["accepted"]]
    misses = [(index, r) for index, r in enumerate(results)
              if r["s11_db"] > bounds["s11_db"] or r["nf_db"] > bounds["nf_db"]
              or abs(r["bias_error_pct"]) > bounds["bias_error_pct"]]
    if not rejected and not misses and not failures:
        lines.append("None.")
    for index, die, reason in failures:
        lines.append(f"- die {index} ({die.corner}): the trim stopped, {reason}")
    shown = sorted({index for index, _ in rejected + misses})
    for index in shown[:40]:
        r, die = results[index], dies[index]
        lines.append(f"- die {r['index']} ({die.corner}, Lg x{die.lg_scale:.3f}, bonds x{die.bond_scale:.3f}, "
                     f"iref x{die.iref_scale:.3f} of the corner's): bc {r['bias_code']}, mc {r['match_code']}, "
                     f"S11 {r['s11_db']:.2f} dB, NF {r['nf_db']:.2f} dB, bias {r['bias_error_pct']:+.2f}%"
                     + (f", rejected: {r['reason']}" if r["reason"] else ""))
    if len(shown) > 40:
        lines.append(f"- and {len(shown) - 40} more dies, in the run's own list of every die (dies.txt)")
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The trim on the model over many dies")
    parser.add_argument("models", nargs=len(CORNERS), metavar="MODEL_JSON",
                        help="model.json of the model bench at " + ", ".join(CORNERS) + ", in that order")
    parser.add_argument("--sense", action="append", required=True, metavar="RUN",
                        help="--out folder of the trim bench's mismatch samples, once for each folder; "
                        "together they must hold samples at every corner")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--out", default=str(ROOT / "build" / "montecarlo"))
    parser.add_argument("--no-record", action="store_true", help="print the summary only")
    args = parser.parse_args(argv)

    models, sources = {}, {}
    for corner, path in zip(CORNERS, args.models):
        try:
            model = DieModel.from_json(Path(path).read_text())
        except OSError as error:
            raise ModelError(f"can't read {path}: {error.strerror}") from None
        if model.corner != corner:
            raise ModelError(f"{path} holds the model of {model.corner}, expected {corner}")
        models[corner], sources[corner] = model, path
    sense_samples = read_sense_samples(args.sense)

    start = time.process_time()
    drawn = draw_dies(models, sense_samples, args.dies, SEED)
    dies, results, failures = [], [], []
    for index, die in enumerate(drawn):
        try:
            result = trim_die(models[die.corner], die)
            result["index"] = index
            results.append(result)
            dies.append(die)
        except TrimError as error:
            failures.append((index, die, str(error)))
    seconds = time.process_time() - start

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_dies(out / "dies.txt", dies, results)
    bounds = limits()
    if not args.no_record:
        record(len(drawn), dies, results, failures, sources, args.sense, sense_samples, seconds, bounds, run_name())
    accepted = sum(r["accepted"] for r in results)
    top = len(BIAS_DAC_LAW) - 1
    print(f"dies = {len(drawn)}")
    print(f"accepted = {accepted}")
    print(f"bias_within_limit = {sum(abs(r['bias_error_pct']) <= bounds['bias_error_pct'] for r in results)}")
    print(f"bias_clamped_bc0 = {sum(r['bias_clamp'] == 0 for r in results)}")
    print(f"bias_clamped_bc{top} = {sum(r['bias_clamp'] == top for r in results)}")
    print(f"trim_stopped = {len(failures)}")
    print(f"seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SenseError, TrimError, ValueError) as error:
        sys.exit(f"montecarlo: {error}")
