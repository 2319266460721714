import argparse
import io
import math
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.io.touchstone import Touchstone

from lofnoise import rf

# BIAS DAC
BIAS_NOMINAL = 4.0e-3       # pair current, A
BIAS_START_CODE = 3
BIAS_DAC_LAW = (299, 320, 342, 366, 392, 420, 449, 480)  # DAC fingers on at bc 0 to 7, spice/lna_bias.spice
# isense in sense mode over the pair current in use at the same code. Set to the middle of
# sense_ratio_bc0 to sense_ratio_bc7 of the trim bench's nominal dies at tt, ss_cold, ss_hot and
# ff_cold with the core extracted (signoff sim signoff/lna.toml trim --corner CORNER --samples 0),
# which span 0.99212 (ff_cold, bc 7) to 0.99624 (ss_hot, bc 0), so the sense error stays within
# 0.21% at every code of those corners. The reading falls with the code because the pair's
# current drops across the sense resistors and lowers M3's drain against M2's.
BIAS_SENSE_RATIO = 0.99418
BIAS_LIMIT_PCT = 5.0        # the specification's bias limit
BIAS_SANE = (0.5, 1.5)      # first reading against nominal

# MATCH ARRAY
MATCH_START_CODE = 8
MATCH_TOP_CODE = 15
MATCH_TARGET = 1575e6
MATCH_INVERSE_SQUARE_PER_CODE = 0.033  # relative step of 1/f^2 per code, from the core bench's sweep at tt
MATCH_S11_LIMIT_DB = -10.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class BiasTrim:
    code: int
    current: float                              # A, at the chosen code
    error_pct: float
    readings: tuple[tuple[int, float], ...]     # (code, A) in reading order
    accepted: bool
    reason: str


@dataclass(frozen=True)
class MatchTrim:
    code: int
    resonance: float                            # Hz, at the chosen code
    s11_db: float                               # worst in band, at the chosen code
    margin: int
    resonances: tuple[tuple[int, float], ...]   # (code, Hz) in sweep order
    accepted: bool
    reason: str


@dataclass(frozen=True)
class Trim:
    bias: BiasTrim
    match: MatchTrim

    @property
    def accepted(self):
        return self.bias.accepted and self.match.accepted


def code_margin(code, top=MATCH_TOP_CODE):
    if not 0 <= code <= top:
        raise ValueError(f"code {code} lies outside 0 to {top}")
    return min(code, top - code)


def _clamp(code, top):
    return max(0, min(top, code))


def _round_half_up(value):
    return int(math.floor(value + 0.5))


# BIAS STEP

def trim_bias(
    read_isense,
    nominal=BIAS_NOMINAL,
    start_code=BIAS_START_CODE,
    law=BIAS_DAC_LAW,
    sense_ratio=BIAS_SENSE_RATIO,
    limit_pct=BIAS_LIMIT_PCT,
    reading="isense",
    biased="pair current",
    share=None,
):
    """Pick the bias code from readings of one current, read_isense(code) -> A.

    The reading is aimed at nominal * sense_ratio, so that the biased device carries nominal in
    use. Where the reading also holds a known share of the biased current that changes with the
    code (share[code], as a fraction), the aim at each code is nominal * sense_ratio * (1 + share).
    error_pct is the biased current's predicted error at the chosen code. reading and biased name
    the two currents in the reasons.
    """
    if len(law) < 2 or any(later <= earlier for earlier, later in zip(law, law[1:])):
        raise ValueError("the DAC law must rise with the code")
    if sense_ratio <= 0:
        raise ValueError("sense_ratio must be positive")
    top = len(law) - 1
    if share is None:
        share = (0.0,) * len(law)
    if len(share) != len(law) or any(not (math.isfinite(part) and part > -1) for part in share):
        raise ValueError("the share must give one fraction above -1 at every code of the law")
    targets = [nominal * sense_ratio * (1 + part) for part in share]
    readings = {}

    def read(code):
        if code not in readings:
            current = float(read_isense(code))
            if not math.isfinite(current):
                raise TrimError(f"{reading} reading at bc {code} is not a number")
            readings[code] = current
        return readings[code]

    first = read(start_code)
    low, high = BIAS_SANE
    aim = nominal * (1 + share[start_code])
    if not low * aim <= first <= high * aim:
        raise TrimError(
            f"{reading} reads {first * 1e3:.4g} mA at bc {start_code}, "
            f"outside {low:.0%} to {high:.0%} of its aim there, {aim * 1e3:.4g} mA"
        )

    scale = first / law[start_code]
    predicted = min(range(top + 1), key=lambda c: abs(scale * law[c] - targets[c]) / targets[c])
    at_predicted = read(predicted)
    step = 1 if at_predicted < targets[predicted] else -1
    neighbour = _clamp(predicted + step, top)
    read(neighbour)

    code = min((predicted, neighbour),
               key=lambda c: (abs(readings[c] - targets[c]) / targets[c], c != predicted))
    current = readings[code]
    target = targets[code]
    error_pct = 100 * (current - target) / target

    reasons = []
    if code == top and current < target:
        reasons.append(f"bias code clamped at bc {top} with {reading} still {error_pct:+.2f} % low")
    if code == 0 and current > target:
        reasons.append(f"bias code clamped at bc 0 with {reading} still {error_pct:+.2f} % high")
    if abs(error_pct) > limit_pct:
        reasons.append(f"{biased} {error_pct:+.2f} % off nominal at bc {code}, limit {limit_pct} %")
    return BiasTrim(
        code=code,
        current=current,
        error_pct=error_pct,
        readings=tuple(readings.items()),
        accepted=not reasons,
        reason="; ".join(reasons),
    )


# MATCH STEP

def differential_resonance(freq, sdd11):
    return rf.series_resonance(freq, rf.differential_impedance(sdd11))


def trim_match(
    sweep_match,
    target=MATCH_TARGET,
    inverse_square_per_code=MATCH_INVERSE_SQUARE_PER_CODE,
    start_code=MATCH_START_CODE,
    top=MATCH_TOP_CODE,
    band=rf.BAND,
    s11_limit_db=MATCH_S11_LIMIT_DB,
    resonance_of=None,
):
    """Pick the match code from a swept reflection, sweep_match(code) -> (freq, gamma).

    A higher code adds capacitance, so 1/f^2 of the input resonance grows by
    inverse_square_per_code of its value at the start code per step. resonance_of(freq, gamma)
    gives the resonance; by default it is the series resonance of the differential impedance that
    Sdd11 on 100 ohm gives.
    """
    if resonance_of is None:
        resonance_of = differential_resonance
    if inverse_square_per_code <= 0:
        raise ValueError("inverse_square_per_code must be positive")
    sweeps = {}
    resonances = {}

    def measure(code):
        if code not in sweeps:
            freq, sdd11 = sweep_match(code)
            try:
                resonances[code] = resonance_of(freq, sdd11)
            except ValueError as exc:
                raise TrimError(f"match sweep at mc {code}: {exc}") from exc
            sweeps[code] = (freq, sdd11)
        return resonances[code]

    start = measure(start_code)
    steps = ((start / target) ** 2 - 1) / inverse_square_per_code
    predicted = _clamp(start_code + _round_half_up(steps), top)
    candidates = sorted({_clamp(predicted + offset, top) for offset in (-1, 0, 1)})
    for candidate in candidates:
        measure(candidate)

    code = min(candidates, key=lambda c: (abs(resonances[c] - target), abs(c - predicted)))
    freq, sdd11 = sweeps[code]
    try:
        s11_db = rf.worst_s11_db(freq, sdd11, *band)
    except ValueError as exc:
        raise TrimError(f"match sweep at mc {code}: {exc}") from exc
    margin = code_margin(code, top)

    reasons = []
    if margin == 0:
        reasons.append(f"match code {code} sits at the end of 0 to {top}")
    if s11_db > s11_limit_db:
        reasons.append(f"worst in-band S11 {s11_db:.2f} dB at mc {code}, limit {s11_limit_db} dB")
    return MatchTrim(
        code=code,
        resonance=resonances[code],
        s11_db=s11_db,
        margin=margin,
        resonances=tuple(resonances.items()),
        accepted=not reasons,
        reason="; ".join(reasons),
    )


def sense_error_pct(ratio, sense_ratio=BIAS_SENSE_RATIO):
    """The pair current that the trim takes from isense against the pair in use, in percent.

    ratio is isense in sense mode over the pair current in use at the same bias code.
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"sense ratio {ratio} is not a positive number")
    if sense_ratio <= 0:
        raise ValueError("sense_ratio must be positive")
    return 100 * (ratio / sense_ratio - 1)


def trim(read_isense, sweep_match, **match_options):
    """Bias first, then match, as on the tester."""
    bias = trim_bias(read_isense)
    match = trim_match(sweep_match, **match_options)
    return Trim(bias=bias, match=match)


# MEASURED DATA

class MeasurementError(ValueError):
    pass


SENSE_HEADER = ("bc", "isense_ma")


def _one_line(text):
    return " ".join(part.strip() for part in str(text).splitlines() if part.strip())


def _read_text(path, what):
    try:
        return path.read_bytes().decode("latin-1")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no {what} (file not found)") from None
    except OSError as exc:
        raise MeasurementError(f"{path}: {what} cannot be read ({exc.strerror or exc})") from None


def read_sense_table(path, codes=len(BIAS_DAC_LAW)):
    """isense in A by bias code, from a table whose header reads bc isense_ma."""
    path = Path(path)
    text = _read_text(path, "sense table")
    readings = {}
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.replace(",", " ").split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if header is None:
            header = tuple(field.lower() for field in fields)
            if header != SENSE_HEADER:
                raise MeasurementError(f"{where}: header must read '{' '.join(SENSE_HEADER)}', got '{line.strip()}'")
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected a bias code and an isense in mA, got '{line.strip()}'")
        try:
            code = int(fields[0])
        except ValueError:
            raise MeasurementError(f"{where}: bias code '{fields[0]}' is not a whole number") from None
        try:
            current = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{where}: isense '{fields[1]}' is not a number") from None
        if not 0 <= code < codes:
            raise MeasurementError(f"{where}: bias code {code} lies outside 0 to {codes - 1}")
        if not math.isfinite(current):
            raise MeasurementError(f"{where}: isense '{fields[1]}' is not finite")
        if code in readings:
            raise MeasurementError(f"{where}: second reading at bc {code}")
        readings[code] = current * 1e-3
    if header is None:
        raise MeasurementError(f"{path}: no header line '{' '.join(SENSE_HEADER)}'")
    if not readings:
        raise MeasurementError(f"{path}: no readings below the header")
    return readings


def _named_buffer(text, path):
    buffer = io.StringIO(text)
    buffer.name = path.name
    return buffer


def read_sweep(path, band=rf.BAND, label="sweep"):
    """Frequency and Sdd11 from a Touchstone file of the input's single-ended 2-port (p, n)."""
    path = Path(path)
    text = _read_text(path, label)

    # The file is parsed from text because skrf.Network(path) first tries to unpickle it. skrf's
    # parser raises whatever its failing step raises, so every exception from it is a garbled file.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            declared = Touchstone(_named_buffer(text, path)).frequency_nb
            network = skrf.Network(_named_buffer(text, path))
    except Exception as exc:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({_one_line(exc) or type(exc).__name__})") from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port data, expected the input's 2 ports (p, n)")
    freq = network.f
    if freq.size == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if declared is not None and declared != freq.size:
        raise MeasurementError(f"{path}: {freq.size} frequency points, the header declares {declared}")
    # Touchstone 1.0 takes a falling frequency in a 2-port file as the start of noise data
    if network.noisy:
        raise MeasurementError(f"{path}: frequency falls after {freq[-1] / 1e6:.6g} MHz (noise data or a garbled sweep)")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(network.s))):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise strictly")
    low, high = band
    if freq[0] > low or freq[-1] < high:
        raise MeasurementError(
            f"{path}: sweep {freq[0] / 1e6:.6g} to {freq[-1] / 1e6:.6g} MHz does not cover "
            f"{low / 1e6:.6g} to {high / 1e6:.6g} MHz"
        )

    # rf.sdd11 refers Sdd11 to twice the ports' own impedance, so the ports are brought to 50 ohm first
    try:
        network = rf.renormalized(network, rf.Z0)
    except ValueError as exc:
        raise MeasurementError(f"{path}: {exc}") from None
    return freq, rf.sdd11(network)


def sweep_file(pattern, code):
    try:
        return Path(pattern.format(code=code))
    except (KeyError, IndexError, ValueError, AttributeError) as exc:
        raise MeasurementError(
            f"sweep pattern '{pattern}' must name the match code as {{code}} ({_one_line(exc)})"
        ) from None


# COMMAND LINE

def _parser():
    parser = argparse.ArgumentParser(
        prog="python -m lofnoise.trim",
        description="Bias and match codes of one die from its sense readings and swept input reflection.",
    )
    parser.add_argument(
        "--sweep",
        required=True,
        metavar="PATTERN",
        help="Touchstone file of the input ports (p, n) at each match code, with {code} in the name, "
        "e.g. 'die7_mc{code:02d}.s2p'",
    )
    parser.add_argument(
        "--sense",
        required=True,
        metavar="FILE",
        help="table of isense by bias code, header 'bc isense_ma'",
    )
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    pattern = arguments.sweep

    try:
        if sweep_file(pattern, 0) == sweep_file(pattern, 1):
            raise MeasurementError(f"sweep pattern '{pattern}' must name the match code as {{code}}")
        readings = read_sense_table(arguments.sense)

        def read_isense(code):
            if code not in readings:
                raise MeasurementError(f"{arguments.sense}: no isense reading at bc {code}")
            return readings[code]

        def sweep_match(code):
            return read_sweep(sweep_file(pattern, code), label=f"sweep at mc {code}")

        result = trim(read_isense, sweep_match)
    except (MeasurementError, TrimError) as error:
        print(f"trim: {_one_line(error)}", file=sys.stderr)
        return 1

    bias, match = result.bias, result.match
    print(f"bias_code = {bias.code}")
    print(f"match_code = {match.code}")
    print(f"isense_ma = {1e3 * bias.current:.4f}")
    print(f"pair_error_pct = {bias.error_pct:.2f}")
    print(f"resonance_mhz = {match.resonance / 1e6:.2f}")
    print(f"s11_db = {match.s11_db:.3f}")
    print(f"code_margin = {match.margin}")
    print(f"bias_accepted = {int(bias.accepted)}")
    print(f"match_accepted = {int(match.accepted)}")
    print(f"trim_accepted = {int(result.accepted)}")
    print(f"bias_reason = {bias.reason or 'none'}")
    print(f"match_reason = {match.reason or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
