import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from benches import load
from lofnoise import rf, trim
from lofnoise.trim import TrimError, code_margin, sense_error_pct, trim_bias, trim_match

NOMINAL = 4.0e-3
VDD = 1.8
FREQ = np.linspace(1.2e9, 2.0e9, 161)
ROOT = Path(__file__).resolve().parent.parent
DAC_GROUP = re.compile(r"^(xd\w+)\s+ibias\s+(\w+)\s+vdd\s+vdd\s+sky130_fd_pr__pfet_01v8\b.*?\bnf=(\d+)", re.MULTILINE)


def dac_fingers(path):
    """DAC fingers on at each code, from the pfet groups driving ibias and their gate names."""
    groups = DAC_GROUP.findall(path.read_text())
    if not groups:
        raise AssertionError(f"no DAC groups found in {path}")
    law = []
    for code in range(8):
        fingers = 0
        for name, gate, count in groups:
            if gate == "pgate":
                bits = ""
            elif re.fullmatch(r"gate[0-2]+", gate):
                bits = gate.removeprefix("gate")
            else:
                raise AssertionError(f"{name} has gate {gate}, which names no code bits")
            if all(code >> int(bit) & 1 for bit in bits):
                fingers += int(count)
        law.append(fingers)
    return tuple(law)


class Instrument:
    """Records every code it is asked for, as a tester log would."""

    def __init__(self, answer):
        self.answer = answer
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.answer(code)


def dac(unit, ratio=1.0):
    """A die whose isense is unit per DAC finger, in units of the trim's target when ratio is 1."""
    return Instrument(lambda code: unit * ratio * trim.BIAS_SENSE_RATIO * trim.BIAS_DAC_LAW[code])


def centred_on(code, offset=0.0):
    """Unit at which bc code reads the target times (1 + offset)."""
    return (1 + offset) * NOMINAL / trim.BIAS_DAC_LAW[code]


def table(readings):
    return Instrument(lambda code: readings[code])


def input_match(resonance_at_8, step=trim.MATCH_INVERSE_SQUARE_PER_CODE, resistance=100.0):
    """Series-resonant differential input whose resonance falls with the code."""

    def sweep(code):
        resonance = resonance_at_8 / np.sqrt(1 + step * (code - 8))
        reactance = 150.0 * (FREQ / resonance - resonance / FREQ)
        z = resistance + 1j * reactance
        return FREQ, (z - 100) / (z + 100)

    return Instrument(sweep)


# BIAS

def test_bias_law_rises_and_matches_the_dac_fingers():
    law = trim.BIAS_DAC_LAW
    assert len(law) == 8
    assert all(later > earlier for earlier, later in zip(law, law[1:]))
    assert law == dac_fingers(ROOT / "spice" / "lna_bias.spice")


def test_bias_reads_the_predicted_code_and_its_neighbour():
    instrument = dac(centred_on(5))
    result = trim_bias(instrument)
    assert result.code == 5
    assert result.current == pytest.approx(NOMINAL * trim.BIAS_SENSE_RATIO)
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.accepted and result.reason == ""
    assert instrument.codes == [3, 5, 4]


def test_bias_aims_isense_at_the_sense_ratio():
    result = trim_bias(table({3: 4.00e-3, 4: 4.29e-3, 2: 3.74e-3}), sense_ratio=1.05)
    assert result.code == 4
    assert result.error_pct == pytest.approx(100 * (4.29 / 4.2 - 1))


def test_bias_step_between_codes_is_near_seven_percent():
    law = trim.BIAS_DAC_LAW
    steps = [later / earlier - 1 for earlier, later in zip(law, law[1:])]
    assert 0.065 < min(steps) and max(steps) < 0.075


def test_bias_die_between_codes_lands_within_half_a_step():
    law = trim.BIAS_DAC_LAW
    unit = NOMINAL / (law[3] * law[4]) ** 0.5
    result = trim_bias(dac(unit))
    assert result.code in (3, 4)
    assert abs(result.error_pct) == pytest.approx(100 * (1 - (law[3] / law[4]) ** 0.5), rel=1e-6)
    assert abs(result.error_pct) < 50 * (law[4] / law[3] - 1)
    assert result.accepted


@pytest.mark.parametrize(
    "readings, chosen",
    [
        ({3: 3.6e-3, 5: 4.15e-3, 4: 3.95e-3}, 4),   # neighbour below is nearer
        ({3: 3.6e-3, 5: 4.03e-3, 4: 3.90e-3}, 5),   # predicted above is nearer
        ({3: 3.6e-3, 5: 3.90e-3, 6: 4.02e-3}, 6),   # neighbour above is nearer
        ({3: 3.6e-3, 5: 3.97e-3, 6: 4.10e-3}, 5),   # predicted below is nearer
    ],
)
def test_bias_keeps_the_nearer_reading(readings, chosen):
    instrument = table(readings)
    result = trim_bias(instrument, sense_ratio=1.0)
    assert result.code == chosen
    assert result.current == readings[chosen]
    assert sorted(instrument.codes) == sorted(readings)
    assert dict(result.readings) == readings


def test_bias_clamped_at_the_top_code_and_still_low_is_rejected():
    instrument = dac(centred_on(7, -0.02))
    result = trim_bias(instrument)
    assert result.code == 7
    assert max(instrument.codes) == 7
    assert result.error_pct == pytest.approx(-2.0)
    assert not result.accepted
    assert "clamped at bc 7" in result.reason


def test_bias_clamped_at_the_bottom_code_and_still_high_is_rejected():
    instrument = dac(centred_on(0, 0.02))
    result = trim_bias(instrument)
    assert result.code == 0
    assert min(instrument.codes) == 0
    assert result.error_pct == pytest.approx(2.0)
    assert not result.accepted
    assert "clamped at bc 0" in result.reason


@pytest.mark.parametrize("code, offset", [(7, 0.002), (0, -0.002)])
def test_bias_end_code_on_the_inner_side_of_nominal_is_accepted(code, offset):
    result = trim_bias(dac(centred_on(code, offset)))
    assert result.code == code
    assert result.error_pct == pytest.approx(100 * offset)
    assert result.accepted and result.reason == ""


def test_bias_far_beyond_the_top_code_gives_every_reason():
    result = trim_bias(dac(0.6 * NOMINAL / trim.BIAS_DAC_LAW[3]))
    assert result.code == 7
    assert not result.accepted
    assert "clamped at bc 7" in result.reason and "off nominal" in result.reason
    assert result.error_pct < -5


def test_bias_far_beyond_the_bottom_code_gives_every_reason():
    result = trim_bias(dac(1.4 * NOMINAL / trim.BIAS_DAC_LAW[3]))
    assert result.code == 0
    assert not result.accepted
    assert "clamped at bc 0" in result.reason and "off nominal" in result.reason
    assert result.error_pct > 5


@pytest.mark.parametrize("share", [0.4, 1.6])
def test_bias_impossible_first_reading_raises(share):
    instrument = Instrument(lambda code: share * NOMINAL)
    with pytest.raises(TrimError, match="outside 50% to 150%"):
        trim_bias(instrument)
    assert instrument.codes == [3]


@pytest.mark.parametrize("share", [0.5, 1.5])
def test_bias_first_reading_at_the_limits_is_used(share):
    result = trim_bias(Instrument(lambda code: share * NOMINAL))
    assert not result.accepted


def test_bias_garbled_reading_raises():
    with pytest.raises(TrimError, match="not a number"):
        trim_bias(Instrument(lambda code: float("nan")))
    with pytest.raises(TrimError, match="bc 5"):
        trim_bias(table({3: 3.6e-3, 5: float("nan")}), sense_ratio=1.0)


@pytest.mark.parametrize("law", [(300,), (300, 320, 320), (320, 300)])
def test_bias_law_that_does_not_rise_raises(law):
    with pytest.raises(ValueError, match="rise"):
        trim_bias(dac(centred_on(3)), law=law)


def test_bias_result_is_frozen():
    result = trim_bias(dac(centred_on(5)))
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.code = 0


# MATCH

def test_match_known_resonance_above_target_raises_the_code():
    step = trim.MATCH_INVERSE_SQUARE_PER_CODE
    instrument = input_match(1575e6 * np.sqrt(1 + 3 * step))
    result = trim_match(instrument)
    assert result.code == 11
    assert result.resonance == pytest.approx(1575e6, rel=1e-3)
    assert result.margin == 4
    assert result.s11_db < -20
    assert result.accepted and result.reason == ""
    assert instrument.codes == [8, 10, 11, 12]


def test_match_known_resonance_below_target_lowers_the_code():
    step = trim.MATCH_INVERSE_SQUARE_PER_CODE
    result = trim_match(input_match(1575e6 * np.sqrt(1 - 3 * step)))
    assert result.code == 5
    assert result.resonance == pytest.approx(1575e6, rel=1e-3)
    assert result.accepted


def test_match_at_mc_8_reuses_its_first_sweep():
    instrument = input_match(1575e6)
    result = trim_match(instrument)
    assert result.code == 8
    assert instrument.codes == [8, 7, 9]


@pytest.mark.parametrize(
    "actual_step, chosen",
    [
        (0.0195, 13),   # slope shallower than the assumed 0.025, so the code above is nearer
        (0.0325, 11),   # slope steeper than assumed, so the code below is nearer
        (0.025, 12),
    ],
)
def test_match_keeps_the_nearest_resonance(actual_step, chosen):
    result = trim_match(input_match(1650e6, step=actual_step), inverse_square_per_code=0.025)
    assert result.code == chosen
    resonances = dict(result.resonances)
    assert sorted(resonances) == [8, 11, 12, 13]
    assert all(abs(resonances[chosen] - 1575e6) <= abs(f - 1575e6) for f in resonances.values())


def test_match_inverse_square_per_code_is_a_parameter():
    result = trim_match(input_match(1700e6, step=0.03), inverse_square_per_code=0.03)
    assert result.code == 8 + round(((1700 / 1575) ** 2 - 1) / 0.03)


def test_match_clamps_at_the_top_code():
    step = trim.MATCH_INVERSE_SQUARE_PER_CODE
    instrument = input_match(1575e6 * np.sqrt(1 + 10 * step))
    result = trim_match(instrument)
    assert result.code == 15
    assert max(instrument.codes) == 15
    assert result.margin == 0
    assert not result.accepted
    assert "end of 0 to 15" in result.reason


def test_match_clamps_at_the_bottom_code():
    step = trim.MATCH_INVERSE_SQUARE_PER_CODE
    instrument = input_match(1575e6 * np.sqrt(1 - 10 * step))
    result = trim_match(instrument)
    assert result.code == 0
    assert min(instrument.codes) == 0
    assert not result.accepted


def test_match_poor_s11_is_not_accepted():
    result = trim_match(input_match(1575e6, resistance=300.0))
    assert result.code == 8
    assert result.s11_db == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert not result.accepted
    assert "S11" in result.reason


def test_match_without_resonance_raises():
    capacitive = Instrument(lambda code: (FREQ, (50 - 80j - 100) / (50 - 80j + 100) * np.ones(FREQ.size)))
    with pytest.raises(TrimError, match="no series resonance"):
        trim_match(capacitive)
    assert capacitive.codes == [8]


def test_match_resonance_lost_at_a_neighbour_raises():
    good = input_match(1575e6 * np.sqrt(1 + 3 * trim.MATCH_INVERSE_SQUARE_PER_CODE))

    def sweep(code):
        if code == 12:
            return FREQ, np.full(FREQ.size, (100 + 80j - 100) / (100 + 80j + 100))
        return good(code)

    with pytest.raises(TrimError, match="mc 12"):
        trim_match(sweep)


def test_match_sweep_short_of_the_band_raises():
    narrow = np.linspace(1.56e9, 2.0e9, 100)

    def sweep(code):
        z = 100 + 150j * (narrow / 1.7e9 - 1.7e9 / narrow)
        return narrow, (z - 100) / (z + 100)

    with pytest.raises(TrimError, match="does not cover"):
        trim_match(sweep, inverse_square_per_code=0.025)


# MARGIN AND WHOLE TRIM

@pytest.mark.parametrize("code, margin", [(0, 0), (1, 1), (7, 7), (8, 7), (14, 1), (15, 0)])
def test_code_margin(code, margin):
    assert code_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 16])
def test_code_margin_outside_range_raises(code):
    with pytest.raises(ValueError):
        code_margin(code)


def test_whole_trim():
    result = trim.trim(dac(centred_on(5)), input_match(1575e6 * np.sqrt(1 + 3 * trim.MATCH_INVERSE_SQUARE_PER_CODE)))
    assert (result.bias.code, result.match.code) == (5, 11)
    assert result.accepted


# SENSE ERROR

def test_sense_error_is_zero_at_the_sense_ratio():
    assert sense_error_pct(trim.BIAS_SENSE_RATIO) == pytest.approx(0.0, abs=1e-12)


def test_sense_error_is_the_trims_reading_against_the_pair():
    assert sense_error_pct(0.995, sense_ratio=0.99) == pytest.approx(100 * (0.995 / 0.99 - 1))
    assert sense_error_pct(0.985, sense_ratio=0.99) < 0


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf")])
def test_sense_error_of_an_impossible_ratio_raises(ratio):
    with pytest.raises(ValueError, match="not a positive number"):
        sense_error_pct(ratio)


def test_sense_ratio_is_below_one_as_the_sense_path_reads():
    # the sense drop and the cascode's DIBL leave isense below the pair in use at every corner
    assert 0.98 < trim.BIAS_SENSE_RATIO < 1.0


# TRIM BENCH

class Simulator:
    """Stands in for the ngspice session: isense only in sense mode, the RF path only in use mode."""

    def __init__(self, pair=lambda code: 3.5e-3 * trim.BIAS_DAC_LAW[code] / trim.BIAS_DAC_LAW[3],
                 ratio=lambda code: 0.993, resonance_at_8=1.62e9):
        self.pair, self.ratio, self.resonance_at_8 = pair, ratio, resonance_at_8
        self.parameters = {"vsense": 0.0, "bc": 3, "mc": 8}
        self.ops = []
        self.sweeps = []

    def alter(self, **parameters):
        self.parameters.update({name: float(value) for name, value in parameters.items()})

    def sense_mode(self):
        return self.parameters["vsense"] == VDD

    def command(self, text):
        assert text == "op"
        self.ops.append((int(self.parameters["bc"]), self.sense_mode()))

    def value(self, name):
        code = int(self.parameters["bc"])
        if name == "i(vsense)":
            return -self.pair(code) * self.ratio(code) if self.sense_mode() else 0.0
        if name in ("i(ls_p)", "i(ls_n)"):
            return self.pair(code) / 2
        raise AssertionError(f"no vector {name}")

    def run(self, analysis):
        assert analysis.startswith("sp ")
        self.sweeps.append((int(self.parameters["mc"]), self.sense_mode()))

    def vectors(self, names):
        code = int(self.parameters["mc"])
        resonance = self.resonance_at_8 / np.sqrt(1 + trim.MATCH_INVERSE_SQUARE_PER_CODE * (code - 8))
        z = 92.0 + 150j * (FREQ / resonance - resonance / FREQ)
        through = 100 / (z + 100)
        return {"frequency": FREQ, "S_1_1": z / (z + 100), "S_2_2": z / (z + 100), "S_1_2": through, "S_2_1": through}


@pytest.fixture(scope="module")
def bench_module():
    return load("trim")


def test_bench_reads_the_bias_in_sense_mode_and_sweeps_in_use_mode(bench_module):
    simulator = Simulator()
    bench = bench_module.Bench(simulator, VDD)
    bias, match = bench_module.trim_codes(bench)
    assert simulator.ops and all(sense for _, sense in simulator.ops)
    assert simulator.sweeps and not any(sense for _, sense in simulator.sweeps)
    assert bias.current == pytest.approx(simulator.pair(bias.code) * 0.993)
    assert simulator.parameters["vsense"] == 0 and simulator.parameters["bc"] == bias.code
    assert match.resonance == pytest.approx(1575e6, rel=0.01)


def test_bench_sense_ratios_cover_every_code_in_both_modes(bench_module):
    simulator = Simulator(ratio=lambda code: 0.99 + 0.001 * code)
    ratios = bench_module.Bench(simulator, VDD).sense_ratios()
    assert list(ratios) == list(range(8))
    assert [ratios[code] for code in range(8)] == pytest.approx([0.99 + 0.001 * code for code in range(8)])
    assert sorted(set(simulator.ops)) == [(code, sense) for code in range(8) for sense in (False, True)]


def test_bench_prints_the_sense_error_at_the_chosen_code_and_over_every_code(bench_module, capsys):
    ratios = {code: trim.BIAS_SENSE_RATIO * (1 + 0.001 * (code - 3)) for code in range(8)}
    bias = trim_bias(dac(centred_on(5)))
    bench_module.print_sense(bias, ratios)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sense_ratio"]) == pytest.approx(ratios[5], abs=1e-6)
    assert float(printed["sense_error_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["sense_error_min_pct"]) == pytest.approx(-0.3, abs=1e-4)
    assert float(printed["sense_error_max_pct"]) == pytest.approx(0.4, abs=1e-4)
    for code in range(8):
        assert float(printed[f"sense_ratio_bc{code}"]) == pytest.approx(ratios[code], abs=1e-6)
    assert not any(name.startswith("sense_offset") for name in printed)


def test_bench_input_resistance_is_the_real_part_at_1575_mhz(bench_module):
    z = 87.0 + 150j * (FREQ / 1.6e9 - 1.6e9 / FREQ)
    assert bench_module.input_resistance(FREQ, (z - 100) / (z + 100)) == pytest.approx(87.0, rel=1e-9)
    network = rf.network_from_sp(Simulator().vectors(None))
    expected = np.interp(1575e6, FREQ, np.real(rf.differential_impedance(rf.sdd11(network))))
    assert bench_module.input_resistance(FREQ, rf.sdd11(network)) == pytest.approx(expected)
    assert expected == pytest.approx(92.0, rel=1e-6)


def test_bench_input_resistance_outside_the_sweep_raises(bench_module):
    narrow = np.linspace(1.58e9, 2.0e9, 50)
    with pytest.raises(bench_module.SimulationError, match="misses 1575 MHz"):
        bench_module.input_resistance(narrow, np.zeros(narrow.size))
