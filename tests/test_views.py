import numpy as np
import pytest
import skrf

from lofnoise.corners import Corner, header, locked_corners
from lofnoise.ngspice import SimulationError
from lofnoise.touchstone import write_touchstone
from lofnoise.views import (CODES, NOISE_FIGURE, NOISE_PARAMETERS, RESPONSE, ViewError, read_codes, read_noise_figure,
                            read_noise_parameters, read_response,
                            write_codes, write_table)

from benches import ROOT, load
from test_model import die_model

views = load("views")
plots = load("plots", ROOT / "doc")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FREQUENCY = np.linspace(1.2e9, 2.0e9, 17)


def distinct_matrices(frequencies, ports):
    """S_ij = (i + 1) / 10 + j(j + 1) / 100, scaled by the point's index, so that no two entries agree."""
    rows = np.arange(1, ports + 1)[:, np.newaxis] / 10
    columns = 1j * np.arange(1, ports + 1)[np.newaxis, :] / 100
    return np.array([(rows + columns) * (1 + point) for point in range(frequencies)])


# CORNERS

def test_the_locked_corners_are_read_in_order():
    corners = locked_corners(ROOT / "signoff" / "lna.limits.toml")
    assert [corner.name for corner in corners] == list(CORNERS)
    assert corners[0] == Corner("tt", "tt", 1.8, 27.0, "typ", 100e-6)
    assert corners[1].passives == "high" and corners[3].passives == "low"


def test_corners_with_res_and_cap_apart_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "low"\n'
                    'params = {iref = 88e-6}\n')
    with pytest.raises(SimulationError, match="res high and cap low"):
        locked_corners(path)


def fake_kit(folder, process, parameters, pair):
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/res_{pair}__cap_{pair}.spice",
             f"rescap/res_{pair}__cap_{pair}__lin.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")


@pytest.mark.parametrize("passives, parameters, pair", [("typ", "nom", "typical"), ("high", "high", "high")])
def test_the_header_takes_the_kit_files_of_the_passives(tmp_path, passives, parameters, pair):
    fake_kit(tmp_path, "ss", parameters, pair)
    text = header(Corner("corner", "ss", 1.62, -40, passives, 88e-6), tmp_path)
    assert f"parameters_res_{parameters}.spice" in text and f"res_{pair}__cap_{pair}__lin.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text and ".param iref=8.8e-05" in text


# TOUCHSTONE

def test_four_port_reads_back_in_port_order(tmp_path):
    frequency = np.array([1.0e9, 1.5e9, 2.0e9])
    s = distinct_matrices(3, 4)
    path = write_touchstone(tmp_path / "view.s4p", frequency, s)
    network = skrf.Network(str(path))
    assert network.nports == 4
    np.testing.assert_allclose(network.f, frequency)
    np.testing.assert_allclose(network.s, s, rtol=1e-8)


def test_four_port_writes_one_matrix_row_a_line(tmp_path):
    s = distinct_matrices(1, 4)
    path = write_touchstone(tmp_path / "view.s4p", [1.575e9], s)
    data = [line for line in path.read_text().splitlines() if not line.startswith(("!", "#"))]
    assert len(data) == 4
    first, second = data[0].split(), data[1].split()
    assert float(first[0]) == pytest.approx(1.575)
    assert [float(value) for value in first[1:3]] == pytest.approx([s[0, 0, 0].real, s[0, 0, 0].imag])
    assert [float(value) for value in second[0:2]] == pytest.approx([s[0, 1, 0].real, s[0, 1, 0].imag])


def test_two_port_is_written_column_major(tmp_path):
    s = distinct_matrices(2, 2)
    path = write_touchstone(tmp_path / "pair.s2p", [1e9, 2e9], s)
    np.testing.assert_allclose(skrf.Network(str(path)).s, s, rtol=1e-8)
    values = [float(value) for value in path.read_text().splitlines()[-1].split()[1:]]
    assert values[2:4] == pytest.approx([s[1, 1, 0].real, s[1, 1, 0].imag])


@pytest.mark.parametrize("z0", [50.0, 75.0])
def test_reference_impedance_is_on_the_option_line(tmp_path, z0):
    path = write_touchstone(tmp_path / "view.s4p", [1e9], distinct_matrices(1, 4), z0=z0)
    options = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert options == [f"# GHz S RI R {z0:g}"]
    assert np.all(skrf.Network(str(path)).z0 == z0)


def test_comments_lead_the_file(tmp_path):
    comments = ["corner: tt", "codes: bias_code 4, match_code 8"]
    path = write_touchstone(tmp_path / "view.s4p", [1e9], distinct_matrices(1, 4), comments=comments)
    lines = path.read_text().splitlines()
    assert lines[:3] == ["! corner: tt", "! codes: bias_code 4, match_code 8", "# GHz S RI R 50"]
    assert not any(line.startswith("!") for line in lines[3:])


@pytest.mark.parametrize("name, frequency, s, comments", [
    ("view.s2p", [1e9], distinct_matrices(1, 4), ()),
    ("view.s4p", [2e9, 1e9], distinct_matrices(2, 4), ()),
    ("view.s4p", [1e9], distinct_matrices(1, 4) * np.nan, ()),
    ("view.s4p", [1e9], distinct_matrices(1, 4), ("two\nlines",)),
])
def test_touchstone_refuses_a_bad_network(tmp_path, name, frequency, s, comments):
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / name, frequency, s, comments=comments)


# RESPONSE AND NOISE FIGURE FILES

def settings(corner="tt", bias_code=4, match_code=8, run="20261224T000000Z at 0000000"):
    return {"corner": corner, "bias_code": bias_code, "match_code": match_code,
            "netlist": "lna_core extracted, other cells schematic", "run": run}


def write_corner(folder, corner="tt", run="20261224T000000Z at 0000000", offset=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    gain = 16 - 20 * ((FREQUENCY - 1.575e9) / 1e9) ** 2 + offset
    sdd11 = -16 + 30 * np.abs(FREQUENCY - 1.575e9) / 1e9
    nf = 2.2 + 2 * np.abs(FREQUENCY - 1.575e9) / 1e9
    values = settings(corner, run=run)
    write_table(folder / RESPONSE, {"frequency_hz": FREQUENCY, "gain_db": gain, "sdd11_db": sdd11}, values,
                ["ngspice carries no induced gate noise"])
    write_table(folder / NOISE_FIGURE, {"frequency_hz": FREQUENCY, "nf_db": nf}, values)
    write_codes(folder / CODES, 4, 8, ["trimmed codes"])
    write_table(folder / NOISE_PARAMETERS, {"frequency_hz": [1.575e9], "fmin_db": [1.7], "rn_ohm": [118.0],
                                            "gopt_ms": [1.47], "bopt_ms": [-5.0], "zopt_real_ohm": [54.0],
                                            "zopt_imag_ohm": [183.0], "nf_board_db": [2.2]}, values)
    model = die_model()
    model.corner = corner
    (folder / "model.json").write_text(model.to_json())
    return gain, sdd11, nf


def test_response_reads_back(tmp_path):
    gain, sdd11, _ = write_corner(tmp_path)
    table = read_response(tmp_path / RESPONSE, band=(1.2e9, 2.0e9))
    np.testing.assert_allclose(table["frequency_hz"], FREQUENCY, rtol=1e-6)
    np.testing.assert_allclose(table["gain_db"], gain, atol=1e-4)
    np.testing.assert_allclose(table["sdd11_db"], sdd11, atol=1e-4)
    assert table.settings["corner"] == "tt"
    assert table.notes == ["ngspice carries no induced gate noise"]


def test_noise_figure_and_codes_read_back(tmp_path):
    _, _, nf = write_corner(tmp_path)
    np.testing.assert_allclose(read_noise_figure(tmp_path / NOISE_FIGURE)["nf_db"], nf, atol=1e-4)
    assert read_codes(tmp_path / CODES) == (4, 8)


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("line, message", [
    ("1.3e9 15.0", "unparsed line"),
    ("1.3e9 15.0 -12.0 4.0", "unparsed line"),
    ("1.3e9 fifteen -12.0", "unparsed line"),
    ("1.3e9 nan -12.0", "unparsed line"),
    ("# late comment", "comment line among the data"),
    ("2.5e9 15.0 -12.0", "rise strictly"),
])
def test_a_garbled_response_row_fails(tmp_path, line, message):
    write_corner(tmp_path)
    path = tmp_path / RESPONSE
    replace_line(path, -8, line)
    with pytest.raises(ViewError, match=message):
        read_response(path)


def test_wrong_columns_fail(tmp_path):
    write_corner(tmp_path)
    with pytest.raises(ViewError, match="columns frequency_hz nf_db, expected"):
        read_response(tmp_path / NOISE_FIGURE)


def test_a_missing_setting_fails(tmp_path):
    write_corner(tmp_path)
    path = tmp_path / RESPONSE
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("# run")) + "\n")
    with pytest.raises(ViewError, match="lacks the settings run"):
        read_response(path)


@pytest.mark.parametrize("code", ["16", "-1", "8.5", ""])
def test_a_match_code_out_of_range_fails(tmp_path, code):
    write_corner(tmp_path)
    path = tmp_path / RESPONSE
    text = path.read_text().replace("# match_code = 8", f"# match_code = {code}")
    path.write_text(text)
    with pytest.raises(ViewError, match="match_code"):
        read_response(path)


def test_a_short_sweep_fails_its_band(tmp_path):
    write_corner(tmp_path)
    with pytest.raises(ViewError, match="not 1.1e\\+09 to 2e\\+09 Hz"):
        read_response(tmp_path / RESPONSE, band=(1.1e9, 2.0e9))


def test_a_negative_noise_figure_fails(tmp_path):
    write_corner(tmp_path)
    path = tmp_path / NOISE_FIGURE
    replace_line(path, -1, "2.000000e+09 -0.1000")
    with pytest.raises(ViewError, match="below 0 dB"):
        read_noise_figure(path)


def test_a_file_with_one_row_or_none_fails(tmp_path):
    write_corner(tmp_path)
    path = tmp_path / NOISE_FIGURE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-16]) + "\n")
    with pytest.raises(ViewError, match="1 data rows"):
        read_noise_figure(path)
    with pytest.raises(ViewError, match="is missing"):
        read_noise_figure(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("bias_code = 4\n", "match_code = None"),
    ("bias_code = 4\nmatch_code = 8\nmatch_code = 9\n", "unparsed line"),
    ("bias_code = 8\nmatch_code = 8\n", "bias_code = '8'"),
    ("bias_code: 4\nmatch_code = 8\n", "unparsed line"),
])
def test_garbled_codes_fail(tmp_path, text, message):
    path = tmp_path / CODES
    path.write_text(text)
    with pytest.raises(ViewError, match=message):
        read_codes(path)


# MACRO ENVIRONMENT

def test_the_macro_environment_keeps_the_die_side_and_drops_the_board_and_mixer():
    text = views.macro_environment(views.BOARD.read_text(), views.BOARD_NETWORK.read_text())
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+", "."))}
    assert {"cpad_p", "cpad_n", "rg_p", "rg_n", "csrc_p", "ls_p", "ls_n", "lvdd", "lvss", "ld_p", "ld_n",
            "xref_diode", "xref_out", "vsense", "xdut"} <= names
    assert not names & set(views.BOARD_ONLY + views.MIXER)
    assert ".include" not in text


def test_a_removed_element_that_is_missing_fails():
    network = views.BOARD_NETWORK.read_text().replace("lbw_n bw_n", "lbond_n bw_n")
    with pytest.raises(SimulationError, match="missing \\['lbw_n'\\]"):
        views.macro_environment(views.BOARD.read_text(), network)


def test_an_element_left_on_a_removed_node_fails():
    board = views.BOARD.read_text() + "rprobe mg_p 0 1meg\n"
    with pytest.raises(SimulationError, match="rprobe still reaches the removed nodes \\['mg_p'\\]"):
        views.macro_environment(board, views.BOARD_NETWORK.read_text())


# BOARD CASCADE

def matched_four_port(points=3):
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 2e9, points), unit="Hz")
    return skrf.Network(frequency=frequency, s=np.zeros((points, 4, 4), dtype=complex), z0=50)


@pytest.mark.parametrize("series, expected", [((0, 0), 0), ((50, 50), 1 / 3), ((50, 0), 1 / 6), ((0, 50), 1 / 6)])
def test_board_network_in_front_of_matched_pads(series, expected):
    network = matched_four_port()
    sides = np.tile(np.array(series, dtype=complex), (3, 1))
    np.testing.assert_allclose(views.board_sdd11(network, sides), expected, atol=1e-12)


# PLOTS

def write_views(folder, runs=None):
    for number, corner in enumerate(CORNERS):
        run = (runs or {}).get(corner, "20261224T000000Z at 0000000")
        write_corner(folder / corner, corner, run=run, offset=-number)


def write_dies(path):
    lines = ["# generated by a test", "corner bias_code match_code error_before_mhz error_after_mhz"]
    lines += [f"tt {code % 8} {code % 16} {code - 20:.1f} {(code % 7) - 3:.1f}" for code in range(40)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_parameters_read_back_and_refuse_a_bad_row(tmp_path):
    write_corner(tmp_path)
    table = read_noise_parameters(tmp_path / NOISE_PARAMETERS)
    assert table["rn_ohm"][0] == pytest.approx(118.0)
    replace_line(tmp_path / NOISE_PARAMETERS, -1, "1.575e9 1.7 -118 1.47 -5.0 54 183 2.2")
    with pytest.raises(ViewError, match="positive Rn"):
        read_noise_parameters(tmp_path / NOISE_PARAMETERS)


def test_plots_are_written_from_four_corners(tmp_path):
    write_views(tmp_path / "views")
    write_dies(tmp_path / "dies.txt")
    assert plots.main(["--views", str(tmp_path / "views"), "--montecarlo", str(tmp_path / "dies.txt"),
                       "--out", str(tmp_path / "out")]) == 0
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == sorted(plots.PLOTS)
    for path in (tmp_path / "out").iterdir():
        assert 0 < path.stat().st_size < plots.MAX_BYTES


def refused(tmp_path, capsys):
    code = plots.main(["--views", str(tmp_path / "views"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert not (tmp_path / "out").exists()
    return capsys.readouterr().err


def test_plots_refuse_a_missing_corner_file(tmp_path, capsys):
    write_views(tmp_path / "views")
    (tmp_path / "views" / "ss_hot" / NOISE_FIGURE).unlink()
    assert "ss_hot/noise_figure.txt is missing; no plot was written" in refused(tmp_path, capsys)


def test_plots_refuse_a_garbled_file(tmp_path, capsys):
    write_views(tmp_path / "views")
    replace_line(tmp_path / "views" / "ff_cold" / RESPONSE, -3, "1.9e9 14.0")
    assert "ff_cold/response.txt:" in refused(tmp_path, capsys)


def test_plots_refuse_views_of_two_runs(tmp_path, capsys):
    write_views(tmp_path / "views", runs={"ss_cold": "20261225T000000Z at 1111111"})
    assert "come from 2 views runs" in refused(tmp_path, capsys)


def test_plots_refuse_codes_that_disagree(tmp_path, capsys):
    write_views(tmp_path / "views")
    write_codes(tmp_path / "views" / "tt" / CODES, 4, 9)
    assert "hold different codes" in refused(tmp_path, capsys)


def test_plots_refuse_a_file_of_another_corner(tmp_path, capsys):
    write_views(tmp_path / "views")
    write_corner(tmp_path / "views" / "ss_cold", "tt")
    assert "holds corner tt, not ss_cold" in refused(tmp_path, capsys)


def test_plots_refuse_a_missing_monte_carlo_record(tmp_path, capsys):
    write_views(tmp_path / "views")
    code = plots.main(["--views", str(tmp_path / "views"), "--montecarlo", str(tmp_path / "none.txt"),
                       "--out", str(tmp_path / "out")])
    assert code == 1
    assert "none.txt is missing; run make montecarlo" in capsys.readouterr().err
