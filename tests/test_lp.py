import numpy as np
import pytest

from lofnoise import lp, rf
from lofnoise.ngspice import SimulationError
from lofnoise.spectrum import (FLAT_HIGH_HZ, FLAT_LOW_HZ, GRID_HZ, IF_HZ, LO_HZ, RF_HZ, SpectrumError,
                               phasors, power_dbm)

from benches import load

FREQ = np.linspace(1.2e9, 2.0e9, 161)


# ONE-PORT MATCH

def series_rlc(resonance, resistance=50.0, inductance=20e-9, z0=50.0):
    """S11 on z0 of a series RLC that resonates at resonance."""
    omega = 2 * np.pi * FREQ
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return (z - z0) / (z + z0)


def resonance_at(code, exact_code):
    """Each code adds MATCH_INVERSE_SQUARE_PER_CODE of the start code's 1/f^2, with exact_code on target."""
    step = lp.MATCH_INVERSE_SQUARE_PER_CODE
    start = RF_HZ * np.sqrt(1 + step * (exact_code - lp.MATCH_START_CODE))
    return start / np.sqrt(1 + step * (code - lp.MATCH_START_CODE))


def test_the_match_frequency_of_a_series_rlc_is_its_resonance():
    assert rf.match_frequency(FREQ, series_rlc(1.6e9)) == pytest.approx(1.6e9, rel=1e-4)


def test_a_match_at_the_sweep_end_has_no_frequency():
    with pytest.raises(ValueError, match="end of the sweep"):
        rf.match_frequency(FREQ, series_rlc(2.3e9))


@pytest.mark.parametrize("exact_code", [3, 8, 11])
def test_the_one_port_trim_finds_the_code_of_a_known_law(exact_code):
    result = lp.trim_lp_match(lambda code: (FREQ, series_rlc(resonance_at(code, exact_code))))
    assert result.code == exact_code
    assert result.resonance == pytest.approx(RF_HZ, rel=2e-4)
    assert result.s11_db == pytest.approx(rf.worst_s11_db(FREQ, series_rlc(resonance_at(exact_code, exact_code))))
    assert result.accepted


def test_the_one_port_trim_rejects_a_match_at_the_end_of_the_codes():
    result = lp.trim_lp_match(lambda code: (FREQ, series_rlc(resonance_at(code, 16))))
    assert result.code == 15
    assert not result.accepted and "end of 0 to 15" in result.reason


# SUPPLY-CURRENT BIAS

def supply_table(lna_at_start):
    """Supply readings of a die whose LNA and bias block follow the DAC law exactly."""
    unit = lna_at_start / (lp.LNA_RATIO * lp.DAC_UNITS[lp.BIAS_START_CODE])
    return lambda code: unit * lp.SUPPLY_LAW[code]


def lna_at(code, lna_at_start):
    return lna_at_start * lp.DAC_UNITS[code] / lp.DAC_UNITS[lp.BIAS_START_CODE]


def test_the_laws_rise_over_sixteen_codes():
    for law in (lp.DAC_UNITS, lp.SUPPLY_LAW):
        assert len(law) == 16
        assert all(later > earlier for earlier, later in zip(law, law[1:]))


@pytest.mark.parametrize("code", [2, 5, 12])
def test_the_supply_trim_finds_the_code_of_a_known_law(code):
    # a die whose LNA carries 1% over nominal at the code
    lna_at_start = 1.01 * lp.LNA_NOMINAL * lp.DAC_UNITS[lp.BIAS_START_CODE] / lp.DAC_UNITS[code]
    result = lp.trim_lp_bias(supply_table(lna_at_start))
    assert result.code == code
    assert result.error_pct == pytest.approx(1.0, abs=1e-9)
    assert lna_at(result.code, lna_at_start) == pytest.approx(1.01 * lp.LNA_NOMINAL)
    assert result.accepted


def test_the_share_of_the_bias_block_is_taken_at_the_chosen_code():
    # at bc 0 the block's share is about 0.128 and at bc 15 about 0.089, so one fixed aim would
    # leave the LNA 2% off at one end; the trim aims each code at its own share
    assert lp.BIAS_SHARE[0] == pytest.approx(0.1278, abs=1e-4)
    assert lp.BIAS_SHARE[15] == pytest.approx(0.0889, abs=1e-4)
    lna_at_start = lp.LNA_NOMINAL * lp.DAC_UNITS[lp.BIAS_START_CODE] / lp.DAC_UNITS[0]
    result = lp.trim_lp_bias(supply_table(lna_at_start))
    assert result.code == 0
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)


def test_a_die_that_draws_too_little_at_every_code_is_clamped_and_rejected():
    result = lp.trim_lp_bias(supply_table(0.6 * lp.LNA_NOMINAL))
    assert result.code == 15
    assert not result.accepted
    assert "clamped at bc 15 with supply current still" in result.reason


# SPECTRUM

def grid(period, count):
    return np.arange(count) * period / count


def test_a_tone_on_a_bin_reads_its_amplitude_and_phase():
    period = 1 / GRID_HZ
    time = grid(period, 65536)
    signal = 0.3 * np.cos(2 * np.pi * IF_HZ * time + 0.5) + 0.01 * np.cos(2 * np.pi * LO_HZ * time)
    found = phasors(time, signal, 0.0, period, [IF_HZ, LO_HZ])
    assert abs(found[IF_HZ]) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found[IF_HZ]) == pytest.approx(0.5, abs=1e-9)
    assert abs(found[LO_HZ]) == pytest.approx(0.01, rel=1e-6)


def test_a_tone_off_the_bins_is_refused():
    period = 1 / IF_HZ
    time = grid(period, 4096)
    with pytest.raises(SpectrumError, match="does not fall on a bin"):
        phasors(time, np.sin(2 * np.pi * FLAT_LOW_HZ * time), 0.0, period, [FLAT_LOW_HZ])


def test_a_record_that_is_not_uniform_is_refused():
    period = 1 / IF_HZ
    time = grid(period, 4096)
    time[100] += 0.3 * period / 4096
    with pytest.raises(SpectrumError, match="not sampled uniformly"):
        phasors(time, np.sin(2 * np.pi * IF_HZ * time), 0.0, period, [IF_HZ])


def test_power_of_one_volt_peak_in_fifty_ohm():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


# FUNCTION POST

function_post = load("lp_function_post")


def function_wave(gain_db=22.0, flat_low_db=22.0, flat_high_db=22.0, leak_v=1e-5, window=2.02e-6, lo_start=1.02e-6):
    period = 1 / GRID_HZ
    count = 65536
    time = window + np.arange(count + 1) * period / count
    port_amplitude = 1e-3
    tones = ((RF_HZ, IF_HZ, gain_db), (FLAT_LOW_HZ, GRID_HZ, flat_low_db), (FLAT_HIGH_HZ, 3 * GRID_HZ, flat_high_db))
    vport = sum(port_amplitude * np.sin(2 * np.pi * rf_hz * time) for rf_hz, _, _ in tones)
    vport += leak_v * np.sin(2 * np.pi * LO_HZ * time)
    vif = sum(port_amplitude * 10 ** (gain / 20) * np.sin(2 * np.pi * if_hz * time) for _, if_hz, gain in tones)
    supply = 0.50e-3 * np.ones_like(time)
    constant = np.ones_like(time)
    return {"time": time, "vif": vif, "vport": vport, "isupply": supply, "iref_pin": 10e-6 * constant,
            "en_rise_s": 20e-9 * constant, "window_start_s": window * constant, "window_period_s": period * constant,
            "lo_start_s": lo_start * constant, "emf_peak_v": 2e-3 * constant, "isupply_stopped": 0.40e-3 * constant,
            "gate_settle_s": 0.8e-6 * constant}


def test_the_function_post_reads_known_tones():
    values = function_post.figures(function_wave(flat_low_db=21.4, flat_high_db=22.3), vdd=1.8)
    assert values["conversion_gain_db"] == pytest.approx(22.0, abs=1e-6)
    assert values["flatness_db"] == pytest.approx(0.6, abs=1e-6)
    assert values["power_mw"] == pytest.approx(1.8 * 0.51, rel=1e-6)
    assert values["lo_buffer_mw"] == pytest.approx(1.8 * 0.10, rel=1e-6)
    assert values["lo_leak_dbm"] == pytest.approx(power_dbm(1e-5), abs=1e-6)
    assert values["lo_leak_floor_dbm"] < -200


def test_the_function_post_refuses_a_window_not_two_us_after_en():
    with pytest.raises(SimulationError, match="2 us after en"):
        function_post.figures(function_wave(window=2.1e-6), vdd=1.8)


# TRANSIENT DECKS AT THE TRIMMED CODES

lp_run = load("lp_run")


@pytest.mark.parametrize("name", ["function", "powerup", "iip3"])
def test_every_transient_deck_runs_at_the_trimmed_codes(name):
    text = (lp_run.ROOT / "benches" / f"lp_{name}.sp").read_text()
    deck = lp_run.deck_at_codes(text, "/h.spice", "/n.spice", 11, 4)
    assert "\n.param mc=11 bc=4 " in deck
    assert "mc=8 bc=8" not in deck
    assert deck.index(".include /h.spice") < deck.index(".include /n.spice") < deck.index("board_lp.spice")


def test_a_deck_without_its_code_line_is_refused():
    text = "title\n.include benches/board_lp.spice\n.include spice/lofnoise_lp.spice\n.param mc=7 bc=8\n.end\n"
    with pytest.raises(SimulationError, match="one '.param mc=8 bc=8"):
        lp_run.deck_at_codes(text, "/h.spice", "/n.spice", 11, 4)
