from lofnoise import rf
from lofnoise.spectrum import RF_HZ
from lofnoise.trim import trim_bias, trim_match

# BIAS
LNA_NOMINAL = 0.33e-3           # LNA current, A
BIAS_START_CODE = 8
# DAC units on at bc 0 to 15 and the fixed units of the diode, icas and vcm branches, each unit
# iref/86 from vdd (spice/lp_bias.spice). The LNA carries 20 times the DAC's output, so the
# macro's supply current with the LO stopped follows 21 u + 151 units, and lp_bias's own share of
# it against the LNA current is (u + 151) / 20 u.
DAC_UNITS = (97, 102, 107, 112, 117, 123, 129, 135, 141, 148, 155, 162, 170, 178, 186, 194)
FIXED_UNITS = 151
LNA_RATIO = 20
SUPPLY_LAW = tuple((LNA_RATIO + 1) * units + FIXED_UNITS for units in DAC_UNITS)
BIAS_SHARE = tuple((units + FIXED_UNITS) / (LNA_RATIO * units) for units in DAC_UNITS)

# MATCH
MATCH_START_CODE = 8
MATCH_TOP_CODE = 15
# relative step of 1/f^2 of the best match per code, from a sweep of every code at tt (0.023 to 0.035)
MATCH_INVERSE_SQUARE_PER_CODE = 0.028
MATCH_TARGET = RF_HZ


def trim_lp_bias(read_supply):
    """Bias code from the macro's supply current with the LO stopped, read_supply(code) -> A."""
    return trim_bias(read_supply, nominal=LNA_NOMINAL, start_code=BIAS_START_CODE, law=SUPPLY_LAW,
                     sense_ratio=1.0, reading="supply current", biased="LNA current", share=BIAS_SHARE)


def trim_lp_match(sweep_match):
    """Match code from S11 at the line, sweep_match(code) -> (freq, s11 on 50 ohm)."""
    return trim_match(sweep_match, target=MATCH_TARGET, inverse_square_per_code=MATCH_INVERSE_SQUARE_PER_CODE,
                      start_code=MATCH_START_CODE, top=MATCH_TOP_CODE, resonance_of=rf.match_frequency)
