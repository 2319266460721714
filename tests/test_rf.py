import math

import numpy as np
import pytest
import skrf

from lofnoise import rf
from lofnoise.ngspice import run_batch

K = 1.380649e-23


def _network(s, freq=(1.5e9, 1.6e9)):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = np.broadcast_to(s, (len(freq),) + s.shape).copy()
    freq = np.asarray(freq, dtype=float)[: s.shape[0]]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


def _pad_loss_db(shunt, series, z0=50.0):
    """Insertion loss of a pi pad between z0 terminations, from its ABCD matrix."""
    y = 1 / shunt
    a = 1 + series * y
    b = series
    c = 2 * y + series * y * y
    d = a
    s21 = 2 / (a + b / z0 + c * z0 + d)
    return -20 * math.log10(abs(s21))


# KNOWN-ANSWER CIRCUITS

def test_matched_loads_give_no_reflection(cases, tmp_path):
    network = rf.network_from_sp(run_batch(cases / "sp_matched.sp", tmp_path))
    assert network.nports == 2
    gamma = rf.sdd11(network)
    assert np.all(np.abs(gamma) < 1e-4)
    assert rf.worst_s11_db(network.f, gamma) < -40
    assert rf.differential_impedance(gamma) == pytest.approx(np.full(gamma.size, 100.0), abs=0.01)


def test_half_value_loads_read_minus_9p54_db(cases, tmp_path):
    network = rf.network_from_sp(run_batch(cases / "sp_mismatched.sp", tmp_path))
    gamma = rf.sdd11(network)
    assert rf.worst_s11_db(network.f, gamma) == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert np.real(gamma) == pytest.approx(np.full(gamma.size, -1 / 3), abs=1e-6)
    assert rf.differential_impedance(gamma) == pytest.approx(np.full(gamma.size, 50.0), abs=0.01)


def test_floating_load_is_matched_only_differentially(cases, tmp_path):
    network = rf.network_from_sp(run_batch(cases / "sp_floating.sp", tmp_path))
    assert np.abs(rf.sdd11(network)) == pytest.approx(np.zeros(network.f.size), abs=1e-6)
    common = rf.mixed_mode(network).s[:, 1, 1]
    assert np.abs(common) == pytest.approx(np.ones(network.f.size), abs=1e-6)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(np.full(network.f.size, 0.5), abs=1e-6)


def test_series_rlc_resonance_and_q(cases, tmp_path):
    inductance, capacitance, resistance = 10e-9, 1.02111e-12, 20.0
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    expected_q = 2 * math.pi * expected * inductance / resistance

    network = rf.network_from_sp(run_batch(cases / "sp_series_rlc.sp", tmp_path))
    z = rf.differential_impedance(rf.sdd11(network))
    resonance = rf.series_resonance(network.f, z)
    assert resonance == pytest.approx(expected, rel=0.005)
    assert rf.series_q(network.f, z, resonance) == pytest.approx(expected_q, rel=0.03)
    assert np.real(z) == pytest.approx(np.full(z.size, resistance), abs=0.01)


def test_matched_pad_noise_figure_equals_its_loss(cases, tmp_path):
    loss = _pad_loss_db(150.48, 37.35)
    assert loss == pytest.approx(6.02, abs=0.05)

    noisy = run_batch(cases / "noise_pad.sp", tmp_path / "noisy")
    figure = rf.noise_figure_db(noisy["inoise_spectrum"], r_source=100.0)
    assert figure == pytest.approx(np.full(3, loss), abs=0.02)

    quiet = run_batch(cases / "noise_pad_quiet_source.sp", tmp_path / "quiet")
    figure = rf.noise_figure_db(quiet["inoise_spectrum"], r_source=100.0, includes_source=False)
    assert figure == pytest.approx(np.full(3, loss), abs=0.02)


def test_resistor_noise_temperature_follows_dtemp(cases, tmp_path):
    offset = run_batch(cases / "noise_temp_offset.sp", tmp_path / "offset")
    assert offset["kelvin"] == pytest.approx(290.0, rel=1e-3)
    # temp= on a resistor lands 27 K above the intended 290 K in ngspice 45
    instance = run_batch(cases / "noise_temp_instance.sp", tmp_path / "instance")
    assert abs(instance["kelvin"] - 290.0) > 10


def test_divider_gain(cases, tmp_path):
    results = run_batch(cases / "divider.sp", tmp_path)
    gain = rf.gain_db(results["v(outp,outn)"], results["v(inp,inn)"])
    assert gain == pytest.approx(np.full(5, 20 * math.log10(0.25)), abs=0.01)
    assert rf.gain_db(results["v(inp,inn)"], results["v(outp,outn)"]) == pytest.approx(
        np.full(5, -20 * math.log10(0.25)), abs=0.01
    )


# SP VECTORS TO NETWORKS

def test_network_from_sp_needs_every_entry():
    freq = np.array([1e9, 2e9])
    vectors = {"frequency": freq, "S_1_1": np.zeros(2), "S_1_2": np.zeros(2), "S_2_1": np.zeros(2)}
    with pytest.raises(ValueError, match="S_2_2"):
        rf.network_from_sp(vectors)
    with pytest.raises(ValueError, match="frequency"):
        rf.network_from_sp({"S_1_1": np.zeros(2)})
    with pytest.raises(ValueError, match="no S_i_j"):
        rf.network_from_sp({"frequency": freq})
    vectors["S_2_2"] = np.array([0.0, np.nan])
    with pytest.raises(ValueError, match="NaN"):
        rf.network_from_sp(vectors)


def test_four_port_network_from_sp():
    freq = np.array([1e9, 2e9])
    vectors = {"frequency": freq}
    for i in range(1, 5):
        for j in range(1, 5):
            vectors[f"S_{i}_{j}"] = np.zeros(2)
    assert rf.network_from_sp(vectors).nports == 4


def test_wrong_port_counts_raise():
    two = _network(np.zeros((2, 2)))
    three = _network(np.zeros((3, 3)))
    four = _network(np.zeros((4, 4)))
    with pytest.raises(ValueError, match="2-port"):
        rf.sdd11(four)
    with pytest.raises(ValueError, match="4-port"):
        rf.differential_and_common(two)
    with pytest.raises(ValueError, match="2 or 4"):
        rf.mixed_mode(three)
    with pytest.raises(ValueError, match="2-port"):
        rf.mu_min(four)


# WORST S11

def test_worst_s11_picks_the_largest_in_both_orders():
    freq = np.array([1.50e9, 1.56e9, 1.58e9, 1.65e9])
    low, high = 0.1, 0.2
    forward = rf.worst_s11_db(freq, [low, low, high, low])
    backward = rf.worst_s11_db(freq, [low, high, low, low])
    assert forward == pytest.approx(20 * math.log10(high))
    assert backward == pytest.approx(20 * math.log10(high))


def test_worst_s11_interpolates_at_the_band_edges():
    freq = np.array([1.50e9, 1.60e9, 1.70e9])
    # |S| falls linearly from 0.5 to 0.1 across 1.5 to 1.6 GHz, so the 1550 MHz edge holds 0.3
    assert rf.worst_s11_db(freq, [0.5, 0.1, 0.1]) == pytest.approx(20 * math.log10(0.3))
    freq = np.array([1.45e9, 1.55e9, 1.65e9])
    # Rising the other way, the 1600 MHz edge holds 0.3
    assert rf.worst_s11_db(freq, [0.1, 0.1, 0.5]) == pytest.approx(20 * math.log10(0.3))


def test_worst_s11_ignores_points_outside_the_band():
    freq = np.array([1.50e9, 1.55e9, 1.60e9, 1.65e9])
    assert rf.worst_s11_db(freq, [0.9, 0.1, 0.1, 0.9]) == pytest.approx(-20.0)


@pytest.mark.parametrize(
    "freq, values, message",
    [
        ([1.56e9, 1.65e9], [0.1, 0.1], "does not cover"),
        ([1.50e9, 1.59e9], [0.1, 0.1], "does not cover"),
        ([], [], "empty"),
        ([1.5e9, 1.65e9], [0.1, np.nan], "NaN"),
        ([1.5e9, 1.65e9], [0.1], "points"),
        ([1.65e9, 1.5e9], [0.1, 0.1], "rise"),
    ],
)
def test_worst_s11_bad_input(freq, values, message):
    with pytest.raises(ValueError, match=message):
        rf.worst_s11_db(freq, values)


# SERIES RESONANCE

def test_series_resonance_interpolates_the_rising_crossing():
    freq = np.array([1.0e9, 1.5e9, 2.0e9])
    assert rf.series_resonance(freq, [50 - 30j, 50 - 10j, 50 + 30j]) == pytest.approx(1.625e9)
    assert rf.series_resonance(freq, [50 - 30j, 50 + 10j, 50 + 30j]) == pytest.approx(1.375e9)


def test_series_resonance_ignores_a_falling_crossing():
    freq = np.array([1.0e9, 1.5e9, 2.0e9, 2.5e9])
    assert rf.series_resonance(freq, [50 + 10j, 50 - 10j, 50 + 10j, 50 + 20j]) == pytest.approx(1.75e9)


@pytest.mark.parametrize(
    "z",
    [
        [50 - 30j, 50 - 20j, 50 - 10j],
        [50 + 30j, 50 + 20j, 50 + 10j],
        [50 + 10j, 50 - 10j, 50 - 20j],
    ],
)
def test_series_resonance_missing_raises(z):
    with pytest.raises(ValueError, match="no series resonance"):
        rf.series_resonance([1.0e9, 1.5e9, 2.0e9], z)


def test_series_resonance_twice_raises():
    with pytest.raises(ValueError, match="2 series resonances"):
        rf.series_resonance([1e9, 2e9, 3e9, 4e9, 5e9], [-1j, 1j, -1j, 1j, 2j])


# GAIN, FLATNESS, IMBALANCE

def test_gain_db_of_a_known_ratio():
    assert rf.gain_db(2.0, 0.5) == pytest.approx(20 * math.log10(4))
    assert rf.gain_db(0.5j, 2.0) == pytest.approx(-20 * math.log10(4))
    with pytest.raises(ValueError):
        rf.gain_db([], [])
    with pytest.raises(ValueError):
        rf.gain_db(0.0, 1.0)


def test_flatness_is_the_largest_deviation_either_way():
    freq = np.array([1.55e9, 1.575e9, 1.60e9])
    assert rf.flatness_db(freq, [14.0, 15.0, 15.3]) == pytest.approx(1.0)
    assert rf.flatness_db(freq, [15.3, 15.0, 14.0]) == pytest.approx(1.0)
    assert rf.flatness_db(freq, [16.0, 15.0, 15.3]) == pytest.approx(1.0)
    assert rf.flatness_db(freq, [15.0, 15.0, 15.0]) == 0.0


def test_flatness_interpolates_the_reference_and_edges():
    freq = np.array([1.50e9, 1.56e9, 1.59e9, 1.65e9])
    gain = np.array([10.0, 16.0, 16.0, 10.0])
    # G(1575 MHz) is 16; the edges read 15 and so the flatness is 1 dB
    assert rf.flatness_db(freq, gain) == pytest.approx(1.0)


def test_flatness_bad_input():
    with pytest.raises(ValueError, match="does not cover"):
        rf.flatness_db([1.56e9, 1.6e9], [15, 15])
    with pytest.raises(ValueError, match="NaN"):
        rf.flatness_db([1.5e9, 1.65e9], [15, np.nan])


def test_imbalance_is_the_same_whichever_half_is_larger():
    assert rf.imbalance_db(1.0, 0.9) == pytest.approx(20 * math.log10(1 / 0.9))
    assert rf.imbalance_db(0.9, 1.0) == pytest.approx(20 * math.log10(1 / 0.9))
    assert rf.imbalance_db(-1.0j, 0.9) == pytest.approx(20 * math.log10(1 / 0.9))
    assert rf.imbalance_db(0.5, 0.5) == 0.0
    with pytest.raises(ValueError):
        rf.imbalance_db([], [])
    with pytest.raises(ValueError):
        rf.imbalance_db(np.nan, 1.0)


# NOISE FIGURE

def test_noise_figure_of_a_known_density():
    density = math.sqrt(2 * 4 * K * 290 * 100)
    assert rf.noise_figure_db(density) == pytest.approx(10 * math.log10(2))
    assert rf.noise_figure_db(density, includes_source=False) == pytest.approx(10 * math.log10(3))
    assert rf.noise_figure_db(math.sqrt(4 * K * 290 * 50), r_source=50.0) == pytest.approx(0.0)
    assert rf.noise_figure_db([density, 2 * density]) == pytest.approx(
        [10 * math.log10(2), 10 * math.log10(8)]
    )


def test_noise_figure_bad_input():
    for bad in ([], [np.nan], [-1e-9]):
        with pytest.raises(ValueError):
            rf.noise_figure_db(bad)
    with pytest.raises(ValueError):
        rf.noise_figure_db(0.0)


# STABILITY

def test_mu_of_a_matched_attenuator():
    loss = 0.5
    network = _network([[0, loss], [loss, 0]])
    assert rf.mu_min(network) == pytest.approx(1 / loss**2)


def test_mu_of_a_known_active_two_port():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.3
    delta = s11 * s22 - s12 * s21
    expected = (1 - s11**2) / (abs(s22 - s11 * delta) + abs(s12 * s21))
    network = _network([[s11, s12], [s21, s22]])
    assert rf.mu_min(network) == pytest.approx(expected)


def test_mu_min_takes_the_least_in_both_orders():
    stable = [[0, 0.5], [0.5, 0]]
    weaker = [[0.5, 0.1], [2.0, 0.3]]
    both = np.array([stable, weaker], dtype=complex)
    forward = _network(both)
    backward = _network(both[::-1].copy())
    expected = rf.mu_min(_network(weaker))
    assert rf.mu_min(forward) == pytest.approx(expected)
    assert rf.mu_min(backward) == pytest.approx(expected)
    assert expected < 4.0


def test_k_and_delta_of_a_matched_attenuator():
    loss = 0.5
    network = _network([[0, loss], [loss, 0]])
    assert rf.rollett_k(network) == pytest.approx(np.full(2, (1 + loss**4) / (2 * loss**2)))
    assert rf.delta_values(network) == pytest.approx(np.full(2, loss**2))


def test_k_and_delta_of_a_known_active_two_port():
    network = _network([[0.5, 0.1], [2.0, 0.3]])
    # Delta = 0.15 - 0.2, so K = (1 - 0.25 - 0.09 + 0.0025) / (2 * 0.2)
    assert rf.delta_values(network) == pytest.approx(np.full(2, 0.05))
    assert rf.rollett_k(network) == pytest.approx(np.full(2, 1.65625))


def test_unilateral_amplifier():
    s11, s21, s22 = 0.6 - 0.2j, 3.0, 0.4 + 0.3j
    network = _network([[s11, 0], [s21, s22]])
    assert np.all(np.isposinf(rf.rollett_k(network)))
    assert rf.delta_values(network) == pytest.approx(np.full(2, abs(s11 * s22)))
    assert rf.mu_values(network) == pytest.approx(np.full(2, 1 / abs(s22)))
    # a reflection gain at the input makes the numerator negative
    active = _network([[1.2, 0], [s21, s22]])
    assert np.all(np.isneginf(rf.rollett_k(active)))
    assert np.all(rf.mu_values(active) < 0)


def test_stability_figures_pick_the_worst_in_both_orders():
    attenuator = [[0, 0.5], [0.5, 0]]  # mu 4, K 2.125, |Delta| 0.25
    active = [[0.5, 0.1], [2.0, 0.3]]  # K 1.65625, |Delta| 0.05
    expected_mu = rf.mu_min(_network(active))
    for order in ((attenuator, active), (active, attenuator)):
        figures = rf.stability_figures(_network(np.array(order, dtype=complex)))
        active_hz = 1.5e9 if order[0] is active else 1.6e9
        attenuator_hz = 3.1e9 - active_hz
        assert figures["mu"] == pytest.approx(expected_mu)
        assert figures["mu_hz"] == active_hz
        assert figures["k_at_mu"] == pytest.approx(1.65625)
        assert figures["delta_at_mu"] == pytest.approx(0.05)
        assert figures["k_min"] == pytest.approx(1.65625)
        assert figures["k_min_hz"] == active_hz
        assert figures["delta_max"] == pytest.approx(0.25)
        assert figures["delta_max_hz"] == attenuator_hz
        assert figures["s11_max"] == pytest.approx(0.5)
        assert figures["s11_max_hz"] == active_hz
        assert figures["s22_max"] == pytest.approx(0.3)


def test_stability_figures_refuse_bad_input():
    with pytest.raises(ValueError, match="NaN"):
        rf.stability_figures(_network([[np.nan, 0.1], [2.0, 0.3]]))
    with pytest.raises(ValueError, match="2-port"):
        rf.rollett_k(_network(np.zeros((4, 4))))
    with pytest.raises(ValueError, match="2-port"):
        rf.delta_values(_network(np.zeros((3, 3))))


# RENORMALISATION

def test_series_resistor_between_10_kohm_ports_renormalised_to_50_ohm(cases, tmp_path):
    network = rf.network_from_sp(run_batch(cases / "sp_series_r_10k.sp", tmp_path), z0=10e3)
    assert network.s[:, 0, 0] == pytest.approx(np.full(3, 30 / 20030), abs=1e-9)

    # 30 ohm in series between 50 ohm ports, written out by hand
    expected = np.array([[30 / 130, 100 / 130], [100 / 130, 30 / 130]])
    converted = rf.renormalized(network)
    assert converted.z0 == pytest.approx(np.full((3, 2), 50.0))
    for index in range(3):
        assert converted.s[index] == pytest.approx(expected, abs=1e-9)
    # the original keeps its own reference
    assert network.z0 == pytest.approx(np.full((3, 2), 10e3))


def test_mixed_port_impedances_renormalised_before_the_mixed_mode_split(cases, tmp_path):
    network = rf.network_from_sp(
        run_batch(cases / "sp_through_pair.sp", tmp_path), z0=np.array([50.0, 50.0, 10e3, 10e3])
    )
    dd, cc = rf.differential_and_common(rf.renormalized(network))
    # 60 ohm in series between 100 ohm differential ports, and 15 ohm between 25 ohm common ports
    assert dd.s[:, 0, 0] == pytest.approx(np.full(3, 60 / 260), abs=1e-9)
    assert dd.s[:, 1, 0] == pytest.approx(np.full(3, 200 / 260), abs=1e-9)
    assert cc.s[:, 0, 0] == pytest.approx(np.full(3, 15 / 65), abs=1e-9)
    assert cc.s[:, 1, 0] == pytest.approx(np.full(3, 50 / 65), abs=1e-9)
    # a series resistor sits on the edge whatever the reference, since an open load reflects fully
    for mode in (dd, cc):
        assert rf.mu_values(mode) == pytest.approx(np.ones(3), abs=1e-9)
        assert rf.rollett_k(mode) == pytest.approx(np.ones(3), abs=1e-9)


def test_renormalised_agrees_with_skrf_where_a_z_matrix_exists():
    # a tee of 20 + j30 and 20 - j10 ohm arms over a 100 ohm shunt, between a 10 kohm and a 50 ohm port
    freq = np.array([1e9, 3e9, 5e9])
    z = np.array([[[120 + 30j, 100], [100, 120 - 10j]]] * 3)
    old = np.tile([10e3, 50.0], (3, 1))
    s = skrf.network.z2s(z, z0=old)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=old)
    reference = network.copy()
    reference.renormalize(50.0)
    assert rf.renormalized(network).s == pytest.approx(reference.s, abs=1e-12)
    assert rf.renormalized(network).s == pytest.approx(skrf.network.z2s(z, z0=np.full((3, 2), 50.0)), abs=1e-12)


def test_renormalised_refuses_bad_input():
    network = _network([[0, 0.5], [0.5, 0]])
    for bad in (0.0, -50.0, np.nan):
        with pytest.raises(ValueError, match="reference impedance"):
            rf.renormalized(network, bad)
    garbled = _network([[0, np.inf], [0.5, 0]])
    with pytest.raises(ValueError, match="NaN or infinite"):
        rf.renormalized(garbled)


def test_mixed_mode_two_ports_of_a_balanced_four_port():
    # Two ideal through lines (in p to out p, in n to out n) pass both modes
    s = np.zeros((4, 4))
    s[0, 2] = s[2, 0] = s[1, 3] = s[3, 1] = 1
    dd, cc = rf.differential_and_common(_network(s))
    assert np.abs(dd.s[:, 1, 0]) == pytest.approx(np.ones(2))
    assert np.abs(cc.s[:, 1, 0]) == pytest.approx(np.ones(2))
    assert dd.z0[0] == pytest.approx([100, 100])
    assert cc.z0[0] == pytest.approx([25, 25])


# LINEARITY

def test_iip3_from_one_point():
    assert rf.iip3_dbm(-30, -15, -55) == pytest.approx(-10.0)
    assert rf.iip3_dbm(-30, -15, -65) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        rf.iip3_dbm(-30, -55, -15)
    with pytest.raises(ValueError):
        rf.iip3_dbm(-30, np.nan, -55)


def test_tone_power_of_a_known_sine():
    samples = 1000
    time = np.arange(samples) / samples * 1e-6
    amplitude = math.sqrt(2 * 50 * 1e-3)  # 0 dBm in 50 ohm
    voltage = amplitude * np.sin(2 * math.pi * 10e6 * time) + 0.1 * amplitude * np.cos(2 * math.pi * 30e6 * time)
    assert rf.tone_power_dbm(time, voltage, 10e6) == pytest.approx(0.0, abs=1e-9)
    assert rf.tone_power_dbm(time, voltage, 30e6) == pytest.approx(-20.0, abs=1e-9)
    with pytest.raises(ValueError, match="not a bin"):
        rf.tone_power_dbm(time, voltage, 10.5e6)
