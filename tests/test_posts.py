import importlib.util
from pathlib import Path

import numpy as np
import pytest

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
