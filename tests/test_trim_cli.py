import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lofnoise import rf, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PYTHON = ROOT / ".venv" / "bin" / "python"


def load_generator():
    spec = importlib.util.spec_from_file_location("touchstone_cases", CASES / "touchstone_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()
DIE = str(CASES / "trim_die_mc{code:02d}.s2p")
SENSE = str(CASES / "trim_die_sense.txt")


# RUNNERS

def run_module(arguments, capsys):
    done = subprocess.run(
        [str(PYTHON), "-m", "lofnoise.trim", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    return done.returncode, done.stdout, done.stderr


def run_main(arguments, capsys):
    status = trim.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


RUNNERS = pytest.mark.parametrize("run", [run_module, run_main], ids=["module", "main"])


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"line '{line}' is not name = value"
        assert name not in values, f"{name} printed twice"
        values[name] = value
    return values


def die_sweeps(directory, replace=None, drop=()):
    """The die's sweeps copied under directory, one code's file swapped or left out."""
    replace = replace or {}
    for code in GENERATOR.RESONANCES:
        if code in drop:
            continue
        source = CASES / replace.get(code, f"trim_die_mc{code:02d}.s2p")
        shutil.copy(source, directory / f"die_mc{code:02d}.s2p")
    return str(directory / "die_mc{code:02d}.s2p")


def with_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


def assert_stopped(result, *fragments):
    status, stdout, stderr = result
    assert status != 0
    assert stdout == ""
    assert "bias_code" not in stderr and "match_code" not in stderr
    lines = stderr.strip().splitlines()
    assert len(lines) == 1, stderr
    assert lines[0].startswith("trim: ")
    for fragment in fragments:
        assert fragment in lines[0]


# KNOWN CODES

@RUNNERS
def test_known_die_gives_its_codes(run, capsys):
    status, stdout, stderr = run(["--sweep", DIE, "--sense", SENSE], capsys)
    assert status == 0, stderr
    assert stderr == ""
    values = figures(stdout)
    assert list(values)[:2] == ["bias_code", "match_code"]
    assert values["bias_code"] == str(GENERATOR.BIAS_CODE)
    assert values["match_code"] == str(GENERATOR.MATCH_CODE)

    readings = GENERATOR.sense_readings()
    assert float(values["isense_ma"]) == pytest.approx(readings[GENERATOR.BIAS_CODE], abs=1e-4)
    target = 1e3 * trim.BIAS_NOMINAL * trim.BIAS_SENSE_RATIO
    assert float(values["pair_error_pct"]) == pytest.approx(100 * (readings[5] / target - 1), abs=0.01)

    assert float(values["resonance_mhz"]) == pytest.approx(GENERATOR.RESONANCES[13] / 1e6, abs=0.05)
    edges = np.array(rf.BAND)
    z = GENERATOR.differential_impedance(13, edges)
    worst = 20 * np.log10(np.max(np.abs((z - 100) / (z + 100))))
    assert float(values["s11_db"]) == pytest.approx(worst, abs=0.01)
    assert values["code_margin"] == "2"
    assert values["bias_accepted"] == values["match_accepted"] == values["trim_accepted"] == "1"
    assert values["bias_reason"] == values["match_reason"] == "none"


def test_rejected_die_still_gets_its_codes(capsys, tmp_path):
    table = tmp_path / "sense.txt"
    table.write_text("bc isense_ma\n3 2.4000\n7 3.1500\n")
    status, stdout, stderr = run_main(["--sweep", DIE, "--sense", str(table)], capsys)
    assert status == 0, stderr
    values = figures(stdout)
    assert (values["bias_code"], values["match_code"]) == ("7", "13")
    assert values["bias_accepted"] == values["trim_accepted"] == "0"
    assert values["match_accepted"] == "1"
    assert "clamped at bc 7" in values["bias_reason"] and "off nominal" in values["bias_reason"]


def test_the_die_files_hold_exactly_the_codes_the_trim_asks_for(tmp_path, capsys):
    for code in GENERATOR.RESONANCES:
        directory = tmp_path / f"without_{code}"
        directory.mkdir()
        pattern = die_sweeps(directory, drop={code})
        assert_stopped(run_main(["--sweep", pattern, "--sense", SENSE], capsys), f"mc {code}", "not found")


def test_sweeps_referred_to_75_ohm_give_the_same_figures(tmp_path, capsys):
    for code in GENERATOR.RESONANCES:
        network = rf.renormalized(GENERATOR.die_network(code), 75.0)
        network.name = "die"
        network.write_touchstone(str(tmp_path / f"die_mc{code:02d}.s2p"))
    assert "R 75" in (tmp_path / "die_mc08.s2p").read_text()
    status, stdout, stderr = run_main(["--sweep", str(tmp_path / "die_mc{code:02d}.s2p"), "--sense", SENSE], capsys)
    assert status == 0, stderr
    assert figures(stdout) == figures(run_main(["--sweep", DIE, "--sense", SENSE], capsys)[1])


def test_sweep_reduces_to_the_series_rlc_sdd11():
    freq, sdd11 = trim.read_sweep(CASES / "trim_die_mc08.s2p")
    z = GENERATOR.differential_impedance(8, freq)
    assert freq == pytest.approx(GENERATOR.FREQ)
    assert sdd11 == pytest.approx((z - 100) / (z + 100), abs=1e-8)


def test_generated_cases_are_current():
    for name, text in GENERATOR.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs from its generator's output"
        assert "Generated by tests/cases/touchstone_cases.py" in text.splitlines()[0]


# STOPS WITHOUT A CODE

@RUNNERS
def test_missing_sweep_file_stops(run, capsys, tmp_path):
    pattern = die_sweeps(tmp_path, drop={12})
    assert_stopped(run(["--sweep", pattern, "--sense", SENSE], capsys), "die_mc12.s2p", "mc 12", "not found")


@RUNNERS
def test_garbled_sweep_file_stops(run, capsys, tmp_path):
    pattern = die_sweeps(tmp_path, replace={12: "trim_garbled_mc12.s2p"})
    assert_stopped(run(["--sweep", pattern, "--sense", SENSE], capsys), "die_mc12.s2p", "not a readable Touchstone")


@RUNNERS
@pytest.mark.parametrize("case, ports", [("trim_fourport_mc{code:02d}.s4p", 4), ("trim_oneport_mc{code:02d}.s1p", 1)])
def test_sweep_file_of_the_wrong_port_count_stops(run, capsys, case, ports):
    result = run(["--sweep", str(CASES / case), "--sense", SENSE], capsys)
    assert_stopped(result, case.format(code=8), f"{ports}-port data")


@RUNNERS
def test_sweep_that_misses_the_band_stops(run, capsys, tmp_path):
    pattern = die_sweeps(tmp_path, replace={8: "trim_narrow_mc08.s2p"})
    assert_stopped(run(["--sweep", pattern, "--sense", SENSE], capsys), "die_mc08.s2p", "does not cover 1550 to 1600 MHz")


@RUNNERS
def test_missing_sense_reading_stops(run, capsys):
    result = run(["--sweep", DIE, "--sense", str(CASES / "trim_die_sense_short.txt")], capsys)
    assert_stopped(result, "trim_die_sense_short.txt", "bc 6")


@RUNNERS
def test_garbled_sense_table_stops(run, capsys):
    result = run(["--sweep", DIE, "--sense", str(CASES / "trim_die_sense_garbled.txt")], capsys)
    comma = f"{GENERATOR.sense_readings()[GENERATOR.BIAS_CODE]:.4f}".replace(".", ",")
    assert_stopped(result, "trim_die_sense_garbled.txt:9", comma)


@pytest.mark.parametrize(
    "edit, fragment",
    [
        (lambda lines: lines[:4] + [with_field(lines[4], 1, "nan")] + lines[5:], "NaN or infinite"),
        (lambda lines: lines[:-1] + [lines[-1].replace("1800", "1400", 1)], "frequency falls"),
        (lambda lines: lines[:-1] + [lines[-1].replace("1800", "1790", 1)], "does not rise strictly"),
        (lambda lines: lines[:-1] + [lines[-1] + " 0.5"], "not a readable Touchstone"),
        (lambda lines: lines[:2] + ["# MHz S RI R -50"] + lines[3:], "positive"),
        (lambda lines: [], "no frequency points"),
    ],
    ids=["nan", "falling", "repeated", "extra value", "negative reference", "empty"],
)
def test_unusable_sweep_stops(capsys, tmp_path, edit, fragment):
    pattern = die_sweeps(tmp_path)
    target = tmp_path / "die_mc11.s2p"
    target.write_text("\n".join(edit(target.read_text().splitlines())) + "\n")
    assert_stopped(run_main(["--sweep", pattern, "--sense", SENSE], capsys), "die_mc11.s2p", fragment)


def test_touchstone_2_sweep_short_of_its_declared_points_stops(capsys, tmp_path):
    pattern = die_sweeps(tmp_path)
    rows = [line for line in (tmp_path / "die_mc08.s2p").read_text().splitlines() if line[:1].isdigit()]
    header = ["[Version] 2.0", "# MHz S RI R 50", "[Number of Ports] 2", "[Two-Port Data Order] 21_12"]
    header += [f"[Number of Frequencies] {len(rows) + 1}", "[Network Data]"]
    (tmp_path / "die_mc08.s2p").write_text("\n".join(header + rows + ["[End]"]) + "\n")
    result = run_main(["--sweep", pattern, "--sense", SENSE], capsys)
    assert_stopped(result, "die_mc08.s2p", f"{len(rows)} frequency points, the header declares {len(rows) + 1}")


@pytest.mark.parametrize(
    "text, fragment",
    [
        ("3 3.4763\n5 3.9892\n6 4.2646\n", "header"),
        ("bc isense_ua\n3 3476.3\n", "header"),
        ("bc isense_ma\n", "no readings"),
        ("", "no header"),
        ("bc isense_ma\n3 3.4763 0.1\n", "expected a bias code"),
        ("bc isense_ma\n3.0 3.4763\n", "not a whole number"),
        ("bc isense_ma\n3 nan\n", "not finite"),
        ("bc isense_ma\n3 3.4763\n3 3.4770\n", "second reading at bc 3"),
        ("bc isense_ma\n8 3.4763\n", "outside 0 to 7"),
    ],
    ids=["no header", "other unit", "no readings", "empty", "three fields", "code", "nan", "twice", "range"],
)
def test_unusable_sense_table_stops(capsys, tmp_path, text, fragment):
    table = tmp_path / "sense.txt"
    table.write_text(text)
    assert_stopped(run_main(["--sweep", DIE, "--sense", str(table)], capsys), "sense.txt", fragment)


@pytest.mark.parametrize("pattern", ["die_mc.s2p", "die_mc{die}.s2p", "die_mc{0}.s2p", "die_mc{code:q}.s2p"])
def test_sweep_pattern_without_the_code_stops(capsys, tmp_path, pattern):
    assert_stopped(run_main(["--sweep", str(tmp_path / pattern), "--sense", SENSE], capsys), "{code}")


def test_sense_table_that_cannot_be_read_stops(capsys, tmp_path):
    assert_stopped(run_main(["--sweep", DIE, "--sense", str(tmp_path)], capsys), "cannot be read")
    assert_stopped(run_main(["--sweep", DIE, "--sense", str(tmp_path / "none.txt")], capsys), "not found")


def test_first_reading_outside_the_sane_range_stops(capsys, tmp_path):
    table = tmp_path / "sense.txt"
    table.write_text("bc isense_ma\n3 1.2\n")
    assert_stopped(run_main(["--sweep", DIE, "--sense", str(table)], capsys), "bc 3", "outside 50% to 150%")


def test_missing_arguments_stop(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--sense", SENSE])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
