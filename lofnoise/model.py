import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import least_squares

from lofnoise import rf
from lofnoise.trim import BIAS_DAC_LAW, BIAS_START_CODE

BOLTZMANN = 1.380649e-23
T0 = 290.0
MATCH_BITS = 4
FIT_CONDITION_LIMIT = 1e4  # of the column-scaled noise fit
INPUT_FIT_TOLERANCE = 0.02  # rms relative misfit of the die's input impedance
SWEEP = np.linspace(1.2e9, 2.0e9, 161)  # as the trim bench sweeps Sdd11

# INDUCED GATE NOISE
# Narrowband CMOS RF Low-Noise Amplifiers, "Induced Gate Effects" and "MOSFET Two-Port Noise
# Parameters": delta = 2 gamma for the short channel, correlation c = 0.395j.
GATE_NOISE_DELTA_OVER_GAMMA = 2.0
GATE_NOISE_CORRELATION = 0.395


class ModelError(ValueError):
    pass


# TWO-PORT NOISE

@dataclass(frozen=True)
class NoiseParameters:
    fmin: float        # noise factor
    rn: float          # ohm
    gopt: float        # S
    bopt: float        # S

    @property
    def yopt(self):
        return complex(self.gopt, self.bopt)

    def noise_factor(self, ys):
        # Narrowband CMOS RF Low-Noise Amplifiers, "Classic Two-Port Noise Optimization":
        # F = Fmin + (Rn / Gs) |Ys - Yopt|^2
        ys = np.asarray(ys, dtype=complex)
        if np.any(ys.real <= 0):
            raise ModelError("a source admittance must have a positive real part")
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2


def fit_noise_parameters(admittances, factors, condition_limit=FIT_CONDITION_LIMIT):
    """Fmin, Rn and Yopt from the noise factor at four source admittances.

    F Gs = Rn |Ys|^2 + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn |Yopt|^2 is linear in its four
    coefficients, so four admittances give one small linear solve.
    """
    ys = np.asarray(admittances, dtype=complex)
    f = np.asarray(factors, dtype=float)
    if ys.shape != (4,) or f.shape != (4,):
        raise ModelError("the noise fit takes exactly four source admittances and four noise factors")
    if np.any(ys.real <= 0) or np.any(~np.isfinite(f)) or np.any(f < 1):
        raise ModelError("the noise fit needs passive source admittances and noise factors of at least 1")

    matrix = np.column_stack((np.abs(ys) ** 2, ys.real, ys.imag, np.ones(4)))
    scale = np.linalg.norm(matrix, axis=0)
    condition = np.linalg.cond(matrix / scale)
    if not condition < condition_limit:
        raise ModelError(f"the four source admittances leave the noise fit ill-conditioned "
                         f"(condition {condition:.3g}, limit {condition_limit:.3g})")
    a, b, c, d = np.linalg.solve(matrix, f * ys.real)

    rn = a
    if rn <= 0:
        raise ModelError(f"the noise fit gives Rn = {rn:.4g} ohm")
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt**2
    if gopt_squared <= 0:
        raise ModelError("the noise fit gives no real Gopt")
    gopt = math.sqrt(gopt_squared)
    fmin = b + 2 * rn * gopt
    if fmin < 1:
        raise ModelError(f"the noise fit gives Fmin = {fmin:.4g}, below 1")
    return NoiseParameters(fmin=float(fmin), rn=float(rn), gopt=float(gopt), bopt=float(bopt))


# SOURCE NETWORK

@dataclass(frozen=True)
class SourceNetwork:
    """One side of the board's input network, from the 50 ohm source to the gate pad."""
    r_source: float    # ohm, the board's source
    c_block: float     # F
    l_gate: float      # H, Lg
    r_gate: float      # ohm, Lg's loss at Q 40
    l_bond: float      # H, gate bond wire
    r_bond: float      # ohm

    def scaled(self, lg_scale=1.0, bond_scale=1.0):
        return SourceNetwork(self.r_source, self.c_block, self.l_gate * lg_scale, self.r_gate * lg_scale,
                             self.l_bond * bond_scale, self.r_bond * bond_scale)

    def series(self, freq):
        """Impedance of the series elements between the source and the pad."""
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        return 1 / (1j * w * self.c_block) + 1j * w * (self.l_gate + self.l_bond) + self.r_gate + self.r_bond

    def thevenin(self, freq):
        """Source impedance seen from the pad, one side."""
        return self.r_source + self.series(freq)

    @property
    def loss(self):
        return self.r_gate + self.r_bond


def cascade_noise_factor(network, die_noise, freq, temperature):
    """Noise factor from the 50 ohm source through the lossy network into the die.

    The series losses sit at the circuit's temperature, so the network adds (T/T0) Rloss / Rs,
    and the die's own excess noise is referred back through the network's available gain
    Rs / Re(Zth): F = 1 + (T/T0) Rloss/Rs + (Fdie(Yth) - 1) Re(Zth)/Rs. Differential
    quantities are twice one side's impedances.
    """
    z_side = network.thevenin(freq)
    ys = 1 / (2 * z_side)
    f_die = die_noise.noise_factor(ys)
    return 1 + (temperature / T0) * network.loss / network.r_source + (f_die - 1) * z_side.real / network.r_source


# INPUT OF THE DIE

@dataclass(frozen=True)
class InputModel:
    """One side of the die behind its gate pad.

    The pad carries c_pad and the finger gate resistance r_gate into the input device, whose
    gate-source capacitance Ct grows with the match bits. Its source returns through the source
    node (the source bond wire with its loss, the source pad and extra wiring, the series RC
    snubber) and feeds back the transconductance gm:
    Zcore = 1/(jwCt) + Zs (1 + gm/(jwCt)), Narrowband CMOS RF Low-Noise Amplifiers, "LNA Input Stage".
    """
    c_pad: float
    r_gate: float
    c_zero: float                  # Ct at code 0
    c_bits: tuple                  # added by each match bit, bit 0 first
    gm: float
    l_source: float
    r_source_loss: float
    c_source: float                # source pad and wiring
    r_snubber: float
    c_snubber: float
    l_series: float                # effective series inductance of the gate path

    def ct(self, code, mim_scale=1.0):
        bits = [(code >> bit) & 1 for bit in range(MATCH_BITS)]
        return mim_scale * self.c_zero + mim_scale * sum(b * c for b, c in zip(bits, self.c_bits))

    def source_impedance(self, freq, bond_scale=1.0):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        bond = 1j * w * self.l_source * bond_scale + self.r_source_loss * bond_scale
        admittance = 1 / bond + 1j * w * self.c_source + 1 / (self.r_snubber + 1 / (1j * w * self.c_snubber))
        return 1 / admittance

    def core_impedance(self, freq, code, bond_scale=1.0, mim_scale=1.0, gm_scale=1.0):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        ct = self.ct(code, mim_scale)
        zs = self.source_impedance(freq, bond_scale)
        return 1 / (1j * w * ct) + zs * (1 + self.gm * gm_scale / (1j * w * ct))

    def die_impedance(self, freq, code, bond_scale=1.0, mim_scale=1.0, gm_scale=1.0):
        """One side's impedance at the gate pad."""
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        behind = self.r_gate + 1j * w * self.l_series + self.core_impedance(freq, code, bond_scale, mim_scale, gm_scale)
        return 1 / (1j * w * self.c_pad + 1 / behind)


def fit_input_model(freq, impedances, known, start):
    """Fit the die's input to its measured impedance at the gate pad.

    impedances maps (match code, bond-wire scale) to one side's impedance over freq. known holds
    r_gate, l_source, r_source_loss, r_snubber and c_snubber, start a first guess of c_pad,
    c_zero, c_bits, gm, c_source and l_series.
    """
    cases = sorted(impedances)
    codes = {code for code, _ in cases}
    if len(codes) < MATCH_BITS + 1:
        raise ModelError(f"the input fit needs at least {MATCH_BITS + 1} codes, got {sorted(codes)}")
    freq = np.asarray(freq, dtype=float)
    measured = {case: np.asarray(impedances[case], dtype=complex) for case in cases}

    first = np.array([start["c_pad"], start["c_zero"], *start["c_bits"], start["gm"], start["c_source"],
                      start["l_series"]])
    unit = np.abs(first)

    def model(x):
        c_pad, c_zero, b0, b1, b2, b3, gm, c_source, l_series = x * unit
        return InputModel(c_pad=c_pad, r_gate=known["r_gate"], c_zero=c_zero, c_bits=(b0, b1, b2, b3), gm=gm,
                          l_source=known["l_source"], r_source_loss=known["r_source_loss"], c_source=c_source,
                          r_snubber=known["r_snubber"], c_snubber=known["c_snubber"], l_series=l_series)

    def residual(x):
        candidate = model(x)
        parts = []
        for code, bond_scale in cases:
            error = candidate.die_impedance(freq, code, bond_scale) / measured[(code, bond_scale)] - 1
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    solution = least_squares(residual, np.ones_like(first), bounds=(0.05, 20.0))
    if not solution.success:
        raise ModelError(f"the input fit did not converge: {solution.message}")
    misfit = float(np.sqrt(np.mean(solution.fun**2)))
    if misfit > INPUT_FIT_TOLERANCE:
        raise ModelError(f"the input model misses the measured impedance by {100 * misfit:.2f}% rms")
    return model(solution.x), misfit


# BIAS

@dataclass(frozen=True)
class BiasModel:
    """isense follows the DAC's finger count; the pair carries isense over the sense ratio."""
    isense_start: float            # A, isense in trim at the start code
    pair_over_isense: float        # pair current in use over isense in trim
    gm_exponent: float             # d ln gm / d ln I of the input pair
    pair_gm_over_id: float         # 1/V, turns a Vth offset of MB against the pair into current
    dac_gm_over_id: float          # 1/V, of the DAC's pfet mirror

    def isense(self, code, iref_scale=1.0, offset=1.0):
        if not 0 <= code < len(BIAS_DAC_LAW):
            raise ModelError(f"bias code {code} lies outside 0 to {len(BIAS_DAC_LAW) - 1}")
        return self.isense_start * iref_scale * offset * BIAS_DAC_LAW[code] / BIAS_DAC_LAW[BIAS_START_CODE]


# WHOLE DIE

@dataclass
class DieModel:
    corner: str
    temperature: float             # K
    iref: float                    # A, the corner's reference current
    network: SourceNetwork
    input: InputModel
    bias: BiasModel
    noise_codes: dict = field(default_factory=dict)   # match code -> NoiseParameters at the pads
    bias_code: int = BIAS_START_CODE                  # where input and noise were fitted

    def sdd11(self, freq, code, lg_scale=1.0, bond_scale=1.0, mim_scale=1.0, gm_scale=1.0):
        """Sdd11 at the board's 50 ohm ports, as the trim sweeps it."""
        network = self.network.scaled(lg_scale, bond_scale)
        z_side = network.series(freq) + self.input.die_impedance(freq, code, bond_scale, mim_scale, gm_scale)
        z_diff = 2 * z_side
        reference = 2 * self.network.r_source
        return (z_diff - reference) / (z_diff + reference)

    def sweep_match(self, code, **scales):
        return SWEEP, self.sdd11(SWEEP, code, **scales)

    def resonance(self, code, **scales):
        freq, sdd11 = self.sweep_match(code, **scales)
        return rf.series_resonance(freq, rf.differential_impedance(sdd11))

    def noise_parameters(self, code):
        """Noise parameters at a match code, quadratic through the fitted codes."""
        if not self.noise_codes:
            raise ModelError("the model holds no noise parameters")
        codes = sorted(self.noise_codes)
        if code in self.noise_codes:
            return self.noise_codes[code]
        if len(codes) < 3:
            raise ModelError(f"noise parameters at mc {code} need three fitted codes, the model holds {codes}")
        nearest = sorted(codes, key=lambda c: abs(c - code))[:3]
        values = {}
        for name in ("fmin", "rn", "gopt", "bopt"):
            fitted = [getattr(self.noise_codes[c], name) for c in nearest]
            values[name] = float(np.polyval(np.polyfit(nearest, fitted, 2), code))
        return NoiseParameters(**values)

    def noise_figure_db(self, freq, code, lg_scale=1.0, bond_scale=1.0):
        network = self.network.scaled(lg_scale, bond_scale)
        factor = cascade_noise_factor(network, self.noise_parameters(code), freq, self.temperature)
        return 10 * np.log10(factor)

    def to_json(self):
        data = asdict(self)
        data["noise_codes"] = {str(code): asdict(value) for code, value in self.noise_codes.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["network"] = SourceNetwork(**data["network"])
            data["input"]["c_bits"] = tuple(data["input"]["c_bits"])
            data["input"] = InputModel(**data["input"])
            data["bias"] = BiasModel(**data["bias"])
            data["noise_codes"] = {int(code): NoiseParameters(**value) for code, value in data["noise_codes"].items()}
            return cls(**data)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"unreadable model: {error}") from None


def gate_noise_estimate(f_drain, alpha, cgs_over_ct, q_input):
    """Noise factor added by induced gate noise, an estimate.

    F = 1 + (gamma/alpha)(w/wT)(1/Q) [1 + (delta alpha^2 / 5 gamma)(Cgs/Ct)^2 (1 + Q^2)
    + 2 |c| (Cgs/Ct) sqrt(delta alpha^2 / 5 gamma)], Narrowband CMOS RF Low-Noise Amplifiers,
    "Power-Constrained Noise Optimization", where the leading 1 is the drain noise alone, so the
    gate noise adds (F_drain - 1) times the rest. The correlation term is taken with the sign
    that adds noise, so the estimate errs high. Cgs/Ct scales the gate noise to the intrinsic
    device, since Cex shares its gate-source voltage.
    """
    if not (f_drain >= 1 and alpha > 0 and 0 < cgs_over_ct <= 1 and q_input > 0):
        raise ModelError("the gate noise estimate needs F_drain >= 1, alpha > 0, 0 < Cgs/Ct <= 1 and Q > 0")
    ratio = GATE_NOISE_DELTA_OVER_GAMMA * alpha**2 / 5
    added = ratio * cgs_over_ct**2 * (1 + q_input**2) + 2 * GATE_NOISE_CORRELATION * cgs_over_ct * math.sqrt(ratio)
    return (f_drain - 1) * added
