import numpy as np
import pytest

from lofnoise.model import (BOLTZMANN, T0, BiasModel, DieModel, InputModel, ModelError, NoiseParameters,
                            SourceNetwork, cascade_noise_factor, fit_input_model, fit_noise_parameters,
                            gate_noise_estimate)

KNOWN = NoiseParameters(fmin=1.45, rn=110.0, gopt=1.6e-3, bopt=-5.0e-3)
NETWORK = SourceNetwork(r_source=50.0, c_block=22e-12, l_gate=9.8e-9, r_gate=2.42, l_bond=1e-9, r_bond=0.2)
F0 = 1575e6


def four_sources():
    z_side = [complex(50 + 2.6, x) for x in (88.0, 117.0)] + [complex(27.6, 102.0), complex(102.6, 102.0)]
    return [1 / (2 * z) for z in z_side]


def test_noise_fit_recovers_known_parameters():
    ys = four_sources()
    fitted = fit_noise_parameters(ys, KNOWN.noise_factor(np.array(ys)))
    for name in ("fmin", "rn", "gopt", "bopt"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-9)


def test_noise_fit_refuses_ill_conditioned_sources():
    ys = [1 / (2 * complex(52.6, 102.0 + 1e-6 * k)) for k in range(4)]
    with pytest.raises(ModelError, match="ill-conditioned"):
        fit_noise_parameters(ys, KNOWN.noise_factor(np.array(ys)))


def test_noise_fit_refuses_wrong_counts_and_factors_below_one():
    ys = four_sources()
    with pytest.raises(ModelError, match="exactly four"):
        fit_noise_parameters(ys[:3], [2.0, 2.0, 2.0])
    with pytest.raises(ModelError, match="at least 1"):
        fit_noise_parameters(ys, [0.9, 2.0, 2.0, 2.0])


def test_cascade_equals_the_noise_powers_added_by_hand():
    temperature = 358.15
    z_side = NETWORK.thevenin(F0)
    f_die = KNOWN.noise_factor(1 / (2 * z_side))
    # output-referred powers over 4k: source at T0, the losses at temperature, the die's excess
    source = T0 * 2 * NETWORK.r_source
    losses = temperature * 2 * NETWORK.loss
    die = (f_die - 1) * T0 * 2 * z_side.real
    expected = (source + losses + die) / source
    assert cascade_noise_factor(NETWORK, KNOWN, F0, temperature) == pytest.approx(expected, rel=1e-12)


def known_input():
    return InputModel(c_pad=0.56e-12, r_gate=0.446, c_zero=0.31e-12, c_bits=(23e-15, 53e-15, 108e-15, 222e-15),
                      gm=33e-3, l_source=2e-9, r_source_loss=0.4, c_source=0.62e-12, r_snubber=120.0,
                      c_snubber=0.3e-12, l_series=1e-9)


def test_input_fit_recovers_a_known_die():
    die = known_input()
    freq = np.linspace(1.44e9, 1.72e9, 29)
    cases = [(code, 1.0) for code in (0, 1, 2, 4, 8, 15)] + [(8, 0.8), (8, 1.2)]
    impedances = {case: die.die_impedance(freq, *case) for case in cases}
    known = {"r_gate": 0.446, "l_source": 2e-9, "r_source_loss": 0.4, "r_snubber": 120.0, "c_snubber": 0.3e-12}
    start = {"c_pad": 0.35e-12, "c_zero": 0.7e-12, "c_bits": (34e-15, 68e-15, 136e-15, 272e-15), "gm": 26e-3,
             "c_source": 0.3e-12, "l_series": 0.1e-9}
    fitted, misfit = fit_input_model(freq, impedances, known, start)
    assert misfit < 1e-6
    assert fitted.ct(8) == pytest.approx(die.ct(8), rel=1e-4)
    assert fitted.gm == pytest.approx(die.gm, rel=1e-3)


def test_input_fit_needs_five_codes():
    freq = np.linspace(1.44e9, 1.72e9, 29)
    impedances = {(code, 1.0): known_input().die_impedance(freq, code) for code in (0, 8, 15)}
    with pytest.raises(ModelError, match="at least 5 codes"):
        fit_input_model(freq, impedances, {}, {})


def die_model():
    bias = BiasModel(isense_start=3.9e-3, pair_over_isense=0.999, gm_exponent=0.6, pair_gm_over_id=16.0,
                     dac_gm_over_id=7.0)
    noise = {2: KNOWN, 7: NoiseParameters(1.46, 112.0, 1.55e-3, -4.8e-3), 13: NoiseParameters(1.48, 115.0, 1.5e-3, -4.5e-3)}
    return DieModel(corner="tt", temperature=300.15, iref=100e-6, network=NETWORK, input=known_input(), bias=bias,
                    noise_codes=noise, bias_code=4)


def test_model_survives_its_own_record():
    model = die_model()
    again = DieModel.from_json(model.to_json())
    assert again == model
    assert again.noise_figure_db(F0, 9) == pytest.approx(model.noise_figure_db(F0, 9))


def test_a_garbled_record_fails():
    with pytest.raises(ModelError, match="unreadable model"):
        DieModel.from_json('{"corner": "tt"}')


def test_noise_parameters_pass_through_the_fitted_codes():
    model = die_model()
    assert model.noise_parameters(7) == model.noise_codes[7]
    between = model.noise_parameters(9)
    assert 1.46 < between.fmin < 1.48


def test_resonance_falls_as_the_code_adds_capacitance():
    model = die_model()
    assert model.resonance(4) > model.resonance(8) > model.resonance(12)


def test_isense_follows_the_dac_law():
    bias = die_model().bias
    assert bias.isense(7) / bias.isense(0) == pytest.approx(480 / 299)
    with pytest.raises(ModelError):
        bias.isense(8)


def test_gate_noise_estimate_grows_with_the_input_q():
    low = gate_noise_estimate(1.3, 0.9, 0.25, 2.0)
    high = gate_noise_estimate(1.3, 0.9, 0.25, 4.0)
    assert 0 < low < high
    with pytest.raises(ModelError):
        gate_noise_estimate(0.9, 0.9, 0.25, 2.0)


def test_noise_factor_needs_a_passive_source():
    with pytest.raises(ModelError):
        KNOWN.noise_factor(complex(-1e-3, 0))

