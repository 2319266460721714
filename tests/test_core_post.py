import numpy as np
import pytest

from lofnoise.ngspice import SimulationError

from benches import load

core_post = load("core_post")


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_single_point_reads_the_complex_gain(tmp_path):
    path = tmp_path / "gain.dat"
    write(path, "frequency gain gain", [[1575e6, 3.0, -4.0]])
    assert core_post.single_point(path, "gain") == pytest.approx(3.0 - 4.0j)


def test_single_point_refuses_another_frequency(tmp_path):
    path = tmp_path / "gain.dat"
    write(path, "frequency gain gain", [[1.6e9, 3.0, -4.0]])
    with pytest.raises(SimulationError, match="1575 MHz"):
        core_post.single_point(path, "gain")


def test_single_point_refuses_a_sweep(tmp_path):
    path = tmp_path / "noise.dat"
    write(path, "frequency onoise_spectrum", [[1575e6, 1e-9], [1576e6, 1e-9]])
    with pytest.raises(SimulationError, match="one point"):
        core_post.single_point(path, "onoise_spectrum")


def test_single_point_refuses_a_missing_vector(tmp_path):
    path = tmp_path / "noise.dat"
    write(path, "frequency other", [[1575e6, 1e-9]])
    with pytest.raises(SimulationError, match="no onoise_spectrum"):
        core_post.single_point(path, "onoise_spectrum")


def test_single_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        core_post.single_point(tmp_path / "absent.dat", "gain")


def test_single_point_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text("frequency gain gain\n1.575e9 3.0 oops\n")
    with pytest.raises(SimulationError, match="unparsed"):
        core_post.single_point(path, "gain")
