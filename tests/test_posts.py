import os
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf

from lofnoise.ngspice import SimulationError

from benches import BENCHES, ROOT, load


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


iip3_post = load("iip3_post")


def point(level, fundamental, im3):
    return {"p_tone": level, "out": {"f1": fundamental, "f2": fundamental, "low": im3, "high": im3}}


def test_slopes_of_an_ideal_cubic():
    change = iip3_post.slopes(point(-50, -25, -115), point(-40, -15, -85))
    assert change["f1"] == pytest.approx(1.0)
    assert change["low"] == pytest.approx(3.0)


def test_slopes_refuse_levels_out_of_order():
    with pytest.raises(SimulationError, match="rising order"):
        iip3_post.slopes(point(-40, -15, -85), point(-50, -25, -115))


def test_settled_window_keeps_whole_periods_of_the_spacing():
    step = 10e-12
    time = np.arange(200e-9, 400e-9 + step / 2, step)
    window, _, periods = iip3_post.settled_window(time, np.zeros_like(time), 10e6)
    assert periods == 2
    assert window.size == pytest.approx(200e-9 / step, abs=1)


def test_settled_window_refuses_a_non_uniform_record():
    time = np.array([0.0, 1e-9, 2e-9, 4e-9, 5e-9, 6e-9])
    with pytest.raises(SimulationError, match="uniformly"):
        iip3_post.settled_window(time, np.zeros_like(time), 10e6)


# IIP3 POST

TONES = (1570e6, 1580e6)
GAIN = 8.0
IIP3_DBM = -5.0
# a memoryless cubic g (u + a3 u^3) has its intercept where u^2 = 4 / (3 a3), and the post's
# EMF amplitude for P dBm per tone is sqrt(0.8 * 10^(P / 10))
CUBIC = 4 / (3 * 0.8 * 10 ** (IIP3_DBM / 10))


def write_two_tone(folder, level, step=40e-12, cubic=CUBIC, points=None, floor=0.0, garble=False):
    time = np.arange(200e-9, 400e-9 + step / 2, step)
    amplitude = np.sqrt(0.8 * 10 ** (level / 10))
    emf = amplitude * (np.sin(2 * np.pi * TONES[0] * time) + np.sin(2 * np.pi * TONES[1] * time))
    vdiff = GAIN * (emf + cubic * emf**3)
    # an unwanted tone in a half-spacing bin stands for the record's numerical floor
    vdiff = vdiff + floor * np.sin(2 * np.pi * (TONES[0] - 25e6) * time)
    count = time.size if points is None else points
    lines = ["time vdiff ptone_dbm f1_hz f2_hz tran_points"]
    for moment, value in zip(time, vdiff):
        lines.append(f"{moment:.15e} {value:.15e} {level:.6e} {TONES[0]:.6e} {TONES[1]:.6e} {count:.6e}")
    if garble:
        lines[5] = lines[5] + " 1.0"
    (folder / f"iip3_tran_at{level}.dat").write_text("\n".join(lines) + "\n")


def write_gain(folder, gain=GAIN):
    lines = ["frequency gain gain"]
    for frequency in (1560e6, 1570e6, 1580e6, 1590e6):
        lines.append(f"{frequency:.9e} {gain:.9e} 0.0")
    (folder / "iip3_gain.dat").write_text("\n".join(lines) + "\n")


def write_iip3_run(folder, **options):
    write_gain(folder)
    for level in iip3_post.LEVELS:
        write_two_tone(folder, level, **options)


def test_iip3_post_reads_the_intercept_of_a_known_cubic(tmp_path, monkeypatch, capsys):
    write_iip3_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    iip3_post.main()
    values = printed(capsys.readouterr().out)
    # the cubic also lifts each fundamental by 9/4 a3 u^2, under 0.01 dB at -40 dBm
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert values["iip3_low_dbm_at_m50"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert values["slope_low"] == pytest.approx(3.0, abs=0.01)
    assert values["slope_f1"] == pytest.approx(1.0, abs=0.01)
    assert values["gain_f1_db"] == pytest.approx(20 * np.log10(GAIN) + 10 * np.log10(4), abs=1e-6)


def test_iip3_post_refuses_a_record_the_solver_interpolated(tmp_path, monkeypatch):
    write_iip3_run(tmp_path)
    write_two_tone(tmp_path, -40, points=5120)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="cut its step"):
        iip3_post.main()


def im3_volts(level, cubic=CUBIC):
    return GAIN * 0.75 * cubic * (0.8 * 10 ** (level / 10)) ** 1.5


@pytest.mark.parametrize("ratio, passes", [(0.09, True), (0.11, False)])
def test_iip3_post_holds_im3_20_db_above_the_floor(tmp_path, monkeypatch, ratio, passes):
    write_iip3_run(tmp_path)
    write_two_tone(tmp_path, -50, floor=ratio * im3_volts(-50))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if passes:
        iip3_post.main()
    else:
        with pytest.raises(SimulationError, match="within 20 dB of the record floor"):
            iip3_post.main()


def test_iip3_post_refuses_a_linear_record(tmp_path, monkeypatch):
    # with no cubic term the products are the floor itself
    write_iip3_run(tmp_path, cubic=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="record floor"):
        iip3_post.main()


def test_iip3_post_refuses_a_compressed_point(tmp_path, monkeypatch):
    # an intercept at -30 dBm with a compressive cubic takes about 3 dB off at -40 dBm
    write_iip3_run(tmp_path, cubic=-4 / (3 * 0.8 * 10 ** (-30 / 10)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="not weak enough"):
        iip3_post.main()


def test_iip3_post_refuses_a_product_that_does_not_rise_3_to_1(tmp_path, monkeypatch):
    # three times the cubic at -50 dBm alone lifts that IM3 by 9.5 dB, so it rises about 2 dB per dB
    write_iip3_run(tmp_path)
    write_two_tone(tmp_path, -50, cubic=3 * CUBIC)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="not near 3"):
        iip3_post.main()


def test_iip3_post_refuses_missing_and_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_iip3_run(tmp_path)
    (tmp_path / "iip3_tran_at-50.dat").unlink()
    with pytest.raises(SimulationError, match="not written"):
        iip3_post.main()
    write_two_tone(tmp_path, -50, garble=True)
    with pytest.raises(SimulationError, match="unparsed line"):
        iip3_post.main()
    write_two_tone(tmp_path, -50)
    (tmp_path / "iip3_gain.dat").write_text("frequency gain gain\n")
    with pytest.raises(SimulationError, match="no data rows"):
        iip3_post.main()


def test_record_floor_sees_every_half_spacing_bin(tmp_path):
    step = 40e-12
    time = np.arange(0, 200e-9 - step / 2, step)
    quiet = np.sin(2 * np.pi * TONES[0] * time)
    for offset in (-9.5, -0.5, 1.5, 10.5):
        spur = 1e-6 * np.sin(2 * np.pi * (TONES[0] + offset * 10e6) * time)
        floor = iip3_post.record_floor_dbm(time, quiet + spur, TONES[0], 10e6)
        assert floor == pytest.approx(10 * np.log10(1e-12 / 200 / 1e-3), abs=0.01)


# STABILITY POST

stability_post = load("stability_post")
stability_sweep = load("stability_sweep")

STABILITY_FREQ = np.array([50e6, 1e9, 10e9])


def four_port(reflection=0.0, forward=0.5, reverse=0.5, output=0.0):
    """A balanced 4-port at 50 ohm, in p to out p and in n to out n."""
    s = np.zeros((4, 4), dtype=complex)
    s[0, 0] = s[1, 1] = reflection
    s[2, 2] = s[3, 3] = output
    s[2, 0] = s[3, 1] = forward
    s[0, 2] = s[1, 3] = reverse
    return s


def write_record(path, s, pad, code, termination="ground", pad_n=None, freq=STABILITY_FREQ, garble=False, board=None,
                 drop=None):
    """A wrdata record as benches/stability.sp writes it, the S-matrix referred to the bench's ports."""
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    network = skrf.Network(frequency=frequency, s=np.broadcast_to(s, (freq.size, 4, 4)).copy(), z0=50.0)
    network.renormalize(np.tile(stability_post.PORT_Z0, (freq.size, 1)))
    # Lg of 10.0 nH with the loss that benches/board.spice gives it at the bench's Q
    lg_ohm = 2 * np.pi * 1575e6 * 10.0e-9 / stability_post.LG_Q
    held = stability_post.TERMINATIONS[termination]
    columns = {"cpad_src_ff": pad, "cpad_src_n_ff": pad if pad_n is None else pad_n, "mc_code": code,
               "lvdd_nh": stability_post.SUPPLY_WIRE_NH, "lvss_nh": stability_post.SUPPLY_WIRE_NH,
               "lg_p_nh": 10.0, "rlg_p_ohm": lg_ohm, "lg_n_nh": 10.0, "rlg_n_ohm": lg_ohm,
               "vsense_vdd": held.sense_vdd, "lsense_lead_nh": held.lead_nh, "rsense_lead_ohm": held.lead_ohm}
    columns.update(board or {})
    columns.pop(drop, None)
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    header = ["frequency"] + [name for name in names for _ in range(2)] + list(columns)
    lines = [" ".join(header)]
    for index, value in enumerate(freq):
        fields = [value]
        for i in range(4):
            for j in range(4):
                fields += [network.s[index, i, j].real, network.s[index, i, j].imag]
        fields += list(columns.values())
        lines.append(" ".join(f"{field:.12e}" for field in fields))
    if garble:
        lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_all(folder, unstable=None):
    """Every record that the bench writes; unstable maps (termination, pad, code) to its own 4-port."""
    for termination, held in stability_post.TERMINATIONS.items():
        for pad in held.pads:
            for code in held.codes:
                s = (unstable or {}).get((termination, pad, code), four_port())
                write_record(folder / stability_post.record_name(termination, pad, code), s, pad, code, termination)


def test_stability_post_reads_a_stable_attenuator_at_50_ohm(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability_post.main()
    values = printed(capsys.readouterr().out)
    # a matched 6 dB pad on every port: mu 4, K (1 + 1/16) / (1/2), |Delta| 1/4
    assert values["mu_min"] == pytest.approx(4.0)
    assert values["mu_dd_min"] == pytest.approx(4.0)
    assert values["mu_cc_min"] == pytest.approx(4.0)
    assert values["k_dd_min"] == pytest.approx(2.125)
    assert values["delta_cc_max"] == pytest.approx(0.25)
    assert values["mu_min_above_500mhz"] == pytest.approx(4.0)
    assert values["mu_min_above_500mhz_ghz"] == pytest.approx(1.0)
    assert values["k_at_mu_min_above_500mhz"] == pytest.approx(2.125)
    assert values["supply_wire_nh"] == 1.2
    assert values["lg_q"] == stability_post.LG_Q
    for termination in stability_post.TERMINATIONS:
        for mode in stability_post.MODES:
            assert values[f"mu_{mode}_min_{termination}"] == pytest.approx(4.0)
            assert values[f"mu_{mode}_min_above_500mhz_{termination}"] == pytest.approx(4.0)


def test_stability_post_names_the_worst_case_in_both_orders(tmp_path, monkeypatch, capsys):
    weak = four_port(reflection=0.5, forward=2.0, reverse=0.1, output=0.3)
    weaker = four_port(reflection=1.2, forward=2.0, reverse=0.1, output=0.3)
    for first, second in ((weak, weaker), (weaker, weak)):
        write_all(tmp_path, unstable={("ground", 100, 3): first, ("ground", 250, 12): second})
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        stability_post.main()
        values = printed(capsys.readouterr().out)
        pad, code = (250, 12) if second is weaker else (100, 3)
        assert values["mu_min"] < 0
        assert values["mu_min_mc"] == code
        assert values["mu_min_cpad_src_ff"] == pad
        assert values["mu_min_above_500mhz_mc"] == code
        assert values["mu_min_above_500mhz_cpad_src_ff"] == pad
        assert values["s11_dd_max"] == pytest.approx(1.2)


@pytest.mark.parametrize("termination", ["open", "sense_short", "sense_long"])
def test_stability_post_takes_the_least_mu_over_every_termination(tmp_path, monkeypatch, capsys, termination):
    # the common mode of a balanced 4-port whose p side reflects more than fully
    unstable = four_port(reflection=1.2, forward=2.0, reverse=0.1, output=0.3)
    write_all(tmp_path, unstable={(termination, 250, 7): unstable})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability_post.main()
    output = capsys.readouterr().out
    values = printed(output)
    assert values["mu_min"] < 0
    assert values["mu_min"] == pytest.approx(values[f"mu_cc_min_{termination}"])
    assert values[f"mu_cc_min_{termination}_mc"] == 7
    assert values[f"mu_cc_min_{termination}_cpad_src_ff"] == 250
    assert values[f"mu_cc_min_{termination}_ghz"] == pytest.approx(0.05)
    assert values[f"mu_cc_min_above_500mhz_{termination}_ghz"] == pytest.approx(1.0)
    assert values["mu_cc_min_ground"] == pytest.approx(4.0)
    assert f"with {stability_post.TERMINATIONS[termination].about}, at mc 7" in output


def test_least_case_in_both_orders():
    low, high = {"mu": 0.9}, {"mu": 1.1}
    assert stability_post.least_case({("open", "dd", 100, 0): low, ("ground", "cc", 250, 15): high}) == (
        "open", "dd", 100, 0)
    assert stability_post.least_case({("ground", "cc", 250, 15): high, ("open", "dd", 100, 0): low}) == (
        "open", "dd", 100, 0)
    with pytest.raises(SimulationError, match="no stability case"):
        stability_post.least_case({})


@pytest.mark.parametrize("termination, pad, code", [("ground", 200, 7), ("open", 250, 15), ("sense_short", 100, 0),
                                                    ("sense_long", 250, 7)])
def test_stability_post_fails_on_a_missing_record(tmp_path, monkeypatch, termination, pad, code):
    write_all(tmp_path)
    (tmp_path / stability_post.record_name(termination, pad, code)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="not written"):
        stability_post.main()


def test_stability_post_fails_on_a_garbled_record(tmp_path, monkeypatch):
    write_all(tmp_path)
    write_record(tmp_path / stability_post.record_name("ground", 150, 4), four_port(), 150, 4, garble=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="unparsed line"):
        stability_post.main()


@pytest.mark.parametrize(
    "pad, pad_n, code, freq, message",
    [
        (200, None, 9, STABILITY_FREQ, "match code"),
        (150, None, 8, STABILITY_FREQ, "cpad_src_ff"),
        (200, 250, 8, STABILITY_FREQ, "cpad_src_n_ff"),
        (200, None, 8, np.array([50e6, 1e9, 9e9]), "covers"),
        (200, None, 8, np.array([60e6, 1e9, 10e9]), "covers"),
    ],
)
def test_stability_post_refuses_a_record_run_elsewhere(tmp_path, pad, pad_n, code, freq, message):
    path = tmp_path / stability_post.record_name("ground", 200, 8)
    write_record(path, four_port(), pad, code, pad_n=pad_n, freq=freq)
    with pytest.raises(SimulationError, match=message):
        stability_post.load_network(path, "ground", 200, 8)


@pytest.mark.parametrize(
    "held, named, message",
    [
        ("open", "ground", "rsense_lead_ohm at 100000 ohm, not 0.001 ohm"),
        ("ground", "open", "rsense_lead_ohm at 0.001 ohm, not 100000 ohm"),
        ("sense_short", "ground", "vsense_vdd at 1 of vdd, not 0 of vdd"),
        ("ground", "sense_short", "vsense_vdd at 0 of vdd, not 1 of vdd"),
        ("sense_long", "sense_short", "lsense_lead_nh at 20 nH, not 10 nH"),
        ("sense_short", "sense_long", "lsense_lead_nh at 10 nH, not 20 nH"),
    ],
)
def test_stability_post_refuses_a_record_of_another_termination(tmp_path, held, named, message):
    path = tmp_path / stability_post.record_name(named, 100, 0)
    write_record(path, four_port(), 100, 0, termination=held)
    with pytest.raises(SimulationError, match=message):
        stability_post.load_network(path, named, 100, 0)


def test_stability_post_refuses_an_unknown_termination(tmp_path):
    path = tmp_path / "stability_floating_pad100_mc0.dat"
    write_record(path, four_port(), 100, 0)
    with pytest.raises(SimulationError, match="no isense termination is called floating"):
        stability_post.load_network(path, "floating", 100, 0)


@pytest.mark.parametrize(
    "board, message",
    [
        ({"lvdd_nh": 0.5}, "lvdd_nh at 0.5 nH"),
        ({"lvss_nh": 0.8}, "lvss_nh at 0.8 nH"),
        ({"rlg_p_ohm": 2 * np.pi * 1575e6 * 10.0e-9 / 70}, r"Lg \(p\) at Q 70"),
        ({"rlg_n_ohm": 2 * np.pi * 1575e6 * 10.0e-9 / 20}, r"Lg \(n\) at Q 20"),
        ({"rlg_n_ohm": 0.0}, "not a loss"),
    ],
)
def test_stability_post_refuses_a_record_off_the_board_edge(tmp_path, board, message):
    path = tmp_path / stability_post.record_name("ground", 200, 8)
    write_record(path, four_port(), 200, 8, board=board)
    with pytest.raises(SimulationError, match=message):
        stability_post.load_network(path, "ground", 200, 8)


@pytest.mark.parametrize("column", ["lvdd_nh", "lvss_nh", "lg_p_nh", "rlg_n_ohm", "vsense_vdd", "lsense_lead_nh",
                                    "rsense_lead_ohm"])
def test_stability_post_refuses_a_record_without_the_board_columns(tmp_path, column):
    path = tmp_path / stability_post.record_name("open", 100, 15)
    write_record(path, four_port(), 100, 15, termination="open", drop=column)
    with pytest.raises(SimulationError, match=f"no {column} column"):
        stability_post.load_network(path, "open", 100, 15)


def test_stability_post_takes_the_sweep_values_when_asked(tmp_path):
    path = tmp_path / stability_post.record_name("sense_short", 250, 15)
    lg_ohm = 2 * np.pi * 1575e6 * 10.0e-9 / 20
    write_record(path, four_port(), 250, 15, termination="sense_short",
                 board={"lvdd_nh": 0.4, "lvss_nh": 0.4, "rlg_p_ohm": lg_ohm, "rlg_n_ohm": lg_ohm})
    assert stability_post.load_network(path, "sense_short", 250, 15, supply_nh=0.4, lg_q=20).nports == 4
    with pytest.raises(SimulationError, match="lvdd_nh"):
        stability_post.load_network(path, "sense_short", 250, 15)


def deck_list(text, name):
    found = re.findall(rf"^\s*set {name} = \( (.*) \)$", text, re.MULTILINE)
    assert found, f"benches/stability.sp sets no {name}"
    return [value.split() for value in found]


def test_the_stability_deck_runs_the_terminations_that_the_post_reads():
    text = (BENCHES / "stability.sp").read_text()
    terminations = stability_post.TERMINATIONS
    [names] = deck_list(text, "terminations")
    assert names == list(terminations)
    [sense] = deck_list(text, "sense_vdd")
    [lead_henry] = deck_list(text, "lead_henry")
    [lead_ohm] = deck_list(text, "lead_ohm")
    for index, held in enumerate(terminations.values()):
        assert float(sense[index]) == held.sense_vdd
        assert float(lead_henry[index]) == pytest.approx(held.lead_nh * 1e-9)
        assert float(lead_ohm[index]) == pytest.approx(held.lead_ohm)
    assert re.search(r"^foreach index 1 2 3 4$", text, re.MULTILINE)
    # the grounded pin first, then the list that every other termination runs
    every, edge = deck_list(text, "pads")
    assert [int(pad) for pad in every] == list(terminations["ground"].pads)
    assert all([int(pad) for pad in edge] == list(held.pads) for name, held in terminations.items() if name != "ground")
    every, edge = deck_list(text, "codes")
    assert [int(code) for code in every] == list(terminations["ground"].codes)
    assert all([int(code) for code in edge] == list(held.codes) for name, held in terminations.items()
               if name != "ground")


def test_the_board_default_is_the_grounded_termination():
    text = (ROOT / "benches" / "board_network.spice").read_text()
    match = re.search(r"^\.param lsense_lead=(\S+) rsense_lead=(\S+)$", text, re.MULTILINE)
    assert match, "benches/board_network.spice sets no sense lead"
    units = {"p": 1e-12, "m": 1e-3}
    held = stability_post.TERMINATIONS["ground"]
    assert float(match.group(1)[:-1]) * units[match.group(1)[-1]] == pytest.approx(held.lead_nh * 1e-9)
    assert float(match.group(2)[:-1]) * units[match.group(2)[-1]] == pytest.approx(held.lead_ohm)


def test_the_sweep_sets_every_termination_alike():
    deck = stability_sweep.sweep_deck(0.4, 20, (0, 7, 15), ("ground", "sense_long"))
    assert re.search(r"^alterparam lsupply = 0.4n$", deck, re.MULTILINE)
    assert re.search(r"^alterparam qlg = 20$", deck, re.MULTILINE)
    assert re.search(r"^foreach index 1 4$", deck, re.MULTILINE)
    assert deck_list(deck, "pads") == [["100", "250"], ["100", "250"]]
    assert deck_list(deck, "codes") == [["0", "7", "15"], ["0", "7", "15"]]


def test_the_sweep_refuses_a_deck_that_moved(tmp_path, monkeypatch):
    text = (BENCHES / "stability.sp").read_text().replace("set codes = ( 0 7 15 )", "set edge_codes = ( 0 7 15 )")
    deck = tmp_path / "stability.sp"
    deck.write_text(text)
    monkeypatch.setattr(stability_sweep, "DECK", deck)
    monkeypatch.setattr(stability_sweep, "ROOT", tmp_path)
    with pytest.raises(SimulationError, match="sets codes 1 times, expected 2"):
        stability_sweep.sweep_deck(1.2, 80, (0, 15), ("ground",))


def sweep_network(gains):
    """A 2-port attenuator at 50 ohm whose forward and reverse gains follow gains, one per frequency."""
    freq = np.array([50e6, 0.6e9, 1e9, 10e9])
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = gains
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50.0)


def test_least_mu_above_the_floor_of_a_known_network():
    # matched, S21 = S12 = g: mu = 1/g^2, K = (1 + g^4)/(2 g^2), |Delta| = g^2
    figures = stability_post.least_above(sweep_network([0.9, 0.5, 0.7, 0.6]))
    assert figures["mu"] == pytest.approx(1 / 0.49)
    assert figures["mu_hz"] == pytest.approx(1e9)
    assert figures["k_at_mu"] == pytest.approx((1 + 0.7 ** 4) / (2 * 0.49))
    assert figures["delta_at_mu"] == pytest.approx(0.49)


def test_least_mu_above_the_floor_in_both_orders():
    assert stability_post.least_above(sweep_network([0.9, 0.5, 0.7, 0.6]))["mu_hz"] == pytest.approx(1e9)
    assert stability_post.least_above(sweep_network([0.9, 0.5, 0.6, 0.7]))["mu_hz"] == pytest.approx(10e9)
    # below the floor the 50 MHz point is the least and is left out
    assert stability_post.least_above(sweep_network([0.95, 0.5, 0.6, 0.7]))["mu"] == pytest.approx(1 / 0.49)


def test_least_mu_above_the_floor_needs_a_point_above_it():
    network = sweep_network([0.9, 0.5, 0.7, 0.6])
    with pytest.raises(SimulationError, match="no point above"):
        stability_post.least_above(network, floor_hz=20e9)


def test_least_case_above_the_floor_in_both_orders():
    low = {"mu": 1.01, "above": {"mu": 1.2}}
    high = {"mu": 0.9, "above": {"mu": 1.5}}
    first, second = ("ground", "dd", 100, 0), ("sense_long", "cc", 250, 15)
    assert stability_post.least_case({first: low, second: high}, above=True) == first
    assert stability_post.least_case({second: high, first: low}, above=True) == first
    assert stability_post.least_case({second: high, first: low}) == second


def test_stability_post_refuses_nan(tmp_path):
    path = tmp_path / stability_post.record_name("ground", 100, 0)
    write_record(path, four_port(), 100, 0)
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="NaN"):
        stability_post.load_network(path, "ground", 100, 0)


def test_stability_post_exits_non_zero_without_records(tmp_path):
    completed = subprocess.run(
        [sys.executable, str(BENCHES / "stability_post.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert completed.returncode == 1
    assert "error: stability post" in completed.stderr
    assert "mu_min" not in completed.stdout


# POWER-UP POST

powerup_post = load("powerup_post")

RAMP_S = 1e-6
TONE_S = 1.6e-6


def powerup_record(pair_final=4e-3, settle_s=0.8e-6, drift=0.0, gain=4.0, stop=1.9e-6, iref=100e-6):
    coarse = np.arange(0, TONE_S, 10e-9)
    fine = np.arange(TONE_S, stop, 25e-12)
    time = np.concatenate((coarse, fine))
    vdd = 1.8 * np.clip(time / RAMP_S, 0, 1)
    pair = pair_final * np.clip((time - 0.5 * settle_s) / (0.5 * settle_s), 0, 1.05)
    pair = np.where(time > settle_s, pair_final * (1 + drift * (time - settle_s) / (TONE_S - settle_s)), pair)
    tone = np.where(time >= TONE_S, np.sin(2 * np.pi * powerup_post.TONE_HZ * time), 0.0)
    return {
        "time": time,
        "vout": gain * 1e-3 * tone,
        "vpin": 1e-3 * tone,
        "pair": pair,
        "iref_pin": np.full(time.size, 0.995 * iref),
        "vdd_pin": vdd,
        "vdd_tester": vdd,
        "iref_v": np.minimum(vdd, 0.9),
        "ramp_end_s": np.full(time.size, RAMP_S),
        "tone_start_s": np.full(time.size, TONE_S),
    }


def write_powerup(folder, record, drop=None, garble=False):
    names = ["time"] + [name for name in powerup_post.COLUMNS if name != drop]
    lines = [" ".join(names)]
    for index in range(record["time"].size):
        lines.append(" ".join(f"{record[name][index]:.15e}" for name in names))
    if garble:
        lines[3] = lines[3].replace(" ", "  x ", 1)
    (folder / "powerup_wave.txt").write_text("\n".join(lines) + "\n")


def test_powerup_figures_of_a_known_start(tmp_path, monkeypatch, capsys):
    write_powerup(tmp_path, powerup_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    powerup_post.main()
    values = printed(capsys.readouterr().out)
    assert values["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert values["pair_ma"] == pytest.approx(4.0)
    # the pair rises linearly from 0.4 to 0.8 us, so it enters 2% of its final value at 0.792 us
    assert values["pair_settle_us"] == pytest.approx(0.792, abs=0.011)
    assert values["iref_pin_error_pct"] == pytest.approx(-0.5)
    assert values["iref_pin_max_v"] == pytest.approx(0.9)
    assert values["iref_over_vdd_mv"] == pytest.approx(0.0)
    assert values["ramp_us"] == pytest.approx(1.0)


def test_powerup_refuses_a_macro_that_did_not_start():
    with pytest.raises(SimulationError, match="did not start"):
        powerup_post.figures(powerup_record(pair_final=-1e-9), 100e-6)


def test_powerup_refuses_a_pair_current_still_moving():
    with pytest.raises(SimulationError, match="still moves"):
        powerup_post.figures(powerup_record(drift=0.02), 100e-6)


def test_powerup_refuses_a_short_record():
    with pytest.raises(SimulationError, match="before the gain window"):
        powerup_post.figures(powerup_record(stop=1.63e-6), 100e-6)


def test_powerup_refuses_a_record_that_never_left_its_band():
    record = powerup_record()
    record["pair"] = np.full(record["time"].size, 4e-3)
    with pytest.raises(SimulationError, match="never outside its band"):
        powerup_post.figures(record, 100e-6)


def test_powerup_refuses_missing_and_garbled_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    with pytest.raises(SimulationError, match="not written"):
        powerup_post.main()
    write_powerup(tmp_path, powerup_record(), drop="iref_v")
    with pytest.raises(SimulationError, match="lacks iref_v"):
        powerup_post.main()
    write_powerup(tmp_path, powerup_record(), garble=True)
    with pytest.raises(SimulationError, match="unparsed line"):
        powerup_post.main()
    monkeypatch.delenv("SIGNOFF_IREF")
    with pytest.raises(SimulationError, match="SIGNOFF_IREF"):
        powerup_post.main()


# FUNCTION POST

function_post = load("function_post")

EN_S = 20e-9
FUNCTION_TONE_S = 2.0e-6


def function_record(gain=5.0, tau=200e-9, stop=2.045e-6):
    time = np.arange(0, stop, 20e-12)
    pair = np.where(time > EN_S, 4e-3 * (1 - np.exp(-(time - EN_S) / tau)), 0.0)
    tone = np.where(time >= FUNCTION_TONE_S, np.sin(2 * np.pi * function_post.TONE_HZ * time), 0.0)
    return {
        "time": time,
        "vout": gain * 1e-3 * tone,
        "vpin": 1e-3 * tone,
        "pair": pair,
        "en_rise_s": np.full(time.size, EN_S),
        "tone_start_s": np.full(time.size, FUNCTION_TONE_S),
    }


def test_function_figures_of_a_known_start():
    record = function_record()
    values = function_post.figures(record)
    assert values["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-3)
    quiet = (record["time"] >= FUNCTION_TONE_S - function_post.QUIET_S) & (record["time"] < FUNCTION_TONE_S)
    final = np.mean(record["pair"][quiet])
    assert values["pair_ma"] == pytest.approx(1e3 * final)
    # the pair enters 2% of its final value once 4 mA (1 - exp(-t/tau)) reaches 0.98 of it
    expected = -200 * np.log(1 - 0.98 * final / 4e-3)
    assert values["settle_ns"] == pytest.approx(expected, abs=0.05)


def test_function_refuses_a_pair_current_still_moving():
    with pytest.raises(ValueError, match="still moves"):
        function_post.figures(function_record(tau=3e-6))


def test_function_refuses_a_record_short_of_the_window():
    with pytest.raises(ValueError, match="outside the waveform"):
        function_post.figures(function_record(stop=2.03e-6))


def test_function_refuses_a_tone_that_starts_late():
    record = function_record()
    record["tone_start_s"] = np.full(record["time"].size, 2.01e-6)
    with pytest.raises(ValueError, match="before the gain window"):
        function_post.figures(record)


def test_function_post_exits_non_zero_without_records(tmp_path):
    completed = subprocess.run(
        [sys.executable, str(BENCHES / "function_post.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert completed.returncode == 1
    assert "function_post" in completed.stderr
    assert "gain_db" not in completed.stdout


def test_model_bench_carries_the_core_source_damping_capacitor(monkeypatch):
    """The model's known source RC follows the MIM that spice/lna_core.spice draws, at 2 fF/um^2."""
    monkeypatch.syspath_prepend(str(BENCHES))  # the model bench imports the trim bench beside it
    model = load("model")
    text = (ROOT / "spice" / "lna_core.spice").read_text()
    found = re.search(r"^xcsnp sn_p vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text, re.MULTILINE)
    assert found, "spice/lna_core.spice has no xcsnp MIM"
    area_um2 = float(found.group(1)) * float(found.group(2))
    assert model.SNUBBER["c_snubber"] == pytest.approx(2e-15 * area_um2, rel=0.01)
