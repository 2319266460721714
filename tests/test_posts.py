import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from lofnoise.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


iip3_post = load("iip3_post")


def point(level, fundamental, im3):
    return {"p_tone": level, "out": {"f1": fundamental, "f2": fundamental, "low": im3, "high": im3}}


def test_slopes_of_an_ideal_cubic():
    change = iip3_post.slopes(point(-30, -15, -75), point(-20, -5, -45))
    assert change["f1"] == pytest.approx(1.0)
    assert change["low"] == pytest.approx(3.0)


def test_slopes_refuse_levels_out_of_order():
    with pytest.raises(SimulationError, match="rising order"):
        iip3_post.slopes(point(-20, -5, -45), point(-30, -15, -75))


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


# STABILITY POST

stability_post = load("stability_post")

STABILITY_FREQ = np.array([50e6, 1e9, 10e9])


def four_port(reflection=0.0, forward=0.5, reverse=0.5, output=0.0):
    """A balanced 4-port at 50 ohm, in p to out p and in n to out n."""
    s = np.zeros((4, 4), dtype=complex)
    s[0, 0] = s[1, 1] = reflection
    s[2, 2] = s[3, 3] = output
    s[2, 0] = s[3, 1] = forward
    s[0, 2] = s[1, 3] = reverse
    return s


def write_record(path, s, pad, code, pad_n=None, freq=STABILITY_FREQ, garble=False):
    """A wrdata record as benches/stability.sp writes it, the S-matrix referred to the bench's ports."""
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    network = skrf.Network(frequency=frequency, s=np.broadcast_to(s, (freq.size, 4, 4)).copy(), z0=50.0)
    network.renormalize(np.tile(stability_post.PORT_Z0, (freq.size, 1)))
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    header = ["frequency"] + [name for name in names for _ in range(2)] + ["cpad_src_ff", "cpad_src_n_ff", "mc_code"]
    lines = [" ".join(header)]
    for index, value in enumerate(freq):
        fields = [value]
        for i in range(4):
            for j in range(4):
                fields += [network.s[index, i, j].real, network.s[index, i, j].imag]
        fields += [pad, pad if pad_n is None else pad_n, code]
        lines.append(" ".join(f"{field:.12e}" for field in fields))
    if garble:
        lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_all(folder, unstable=None):
    for pad in stability_post.SOURCE_PADS_FF:
        for code in stability_post.CODES:
            s = unstable.get((pad, code), four_port()) if unstable else four_port()
            write_record(folder / stability_post.record_name(pad, code), s, pad, code)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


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


def test_stability_post_names_the_worst_case_in_both_orders(tmp_path, monkeypatch, capsys):
    weak = four_port(reflection=0.5, forward=2.0, reverse=0.1, output=0.3)
    weaker = four_port(reflection=1.2, forward=2.0, reverse=0.1, output=0.3)
    for first, second in ((weak, weaker), (weaker, weak)):
        write_all(tmp_path, unstable={(100, 3): first, (250, 12): second})
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        stability_post.main()
        values = printed(capsys.readouterr().out)
        pad, code = (250, 12) if second is weaker else (100, 3)
        assert values["mu_min"] < 0
        assert values["mu_min_mc"] == code
        assert values["mu_min_cpad_src_ff"] == pad
        assert values["s11_dd_max"] == pytest.approx(1.2)


def test_least_case_in_both_orders():
    low, high = {"mu": 0.9}, {"mu": 1.1}
    assert stability_post.least_case({("dd", 100, 0): low, ("cc", 250, 15): high}) == ("dd", 100, 0)
    assert stability_post.least_case({("cc", 250, 15): high, ("dd", 100, 0): low}) == ("dd", 100, 0)
    with pytest.raises(SimulationError, match="no stability case"):
        stability_post.least_case({})


def test_stability_post_fails_on_a_missing_record(tmp_path, monkeypatch):
    write_all(tmp_path)
    (tmp_path / stability_post.record_name(200, 7)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="not written"):
        stability_post.main()


def test_stability_post_fails_on_a_garbled_record(tmp_path, monkeypatch):
    write_all(tmp_path)
    write_record(tmp_path / stability_post.record_name(150, 4), four_port(), 150, 4, garble=True)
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
    path = tmp_path / stability_post.record_name(200, 8)
    write_record(path, four_port(), pad, code, pad_n=pad_n, freq=freq)
    with pytest.raises(SimulationError, match=message):
        stability_post.load_network(path, 200, 8)


def test_stability_post_refuses_nan(tmp_path):
    path = tmp_path / stability_post.record_name(100, 0)
    write_record(path, four_port(), 100, 0)
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="NaN"):
        stability_post.load_network(path, 100, 0)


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
