import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GATE = ROOT / "benches" / "gate.py"

# 48.2 ohm/sq x 2 um / (12 x 0.15 um x 120 fingers), and the same with 4 um fingers
RG_2UM = 0.446296
RG_4UM = 0.892593

spec = importlib.util.spec_from_file_location("gate", GATE)
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)


def run_gate(cases, netlist, board="gate_board_ok.spice", sheet="gate_sheet.spice", environment=None):
    env = dict(os.environ, SIGNOFF_NETLIST=str(cases / netlist))
    env.update(environment or {})
    arguments = [sys.executable, str(GATE), "--board", str(cases / board)]
    if sheet is not None:
        arguments += ["--sheet-file", str(cases / sheet)]
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def printed(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, output
    return float(values[0])


# KNOWN ANSWERS

def test_two_micron_fingers_give_the_known_resistance(cases):
    result = run_gate(cases, "gate_core.spice")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "rg_ohm") == pytest.approx(RG_2UM, rel=1e-4)
    assert printed(result.stdout, "rg_m1p_ohm") == pytest.approx(RG_2UM, rel=1e-4)
    assert printed(result.stdout, "rg_m1n_ohm") == pytest.approx(RG_2UM, rel=1e-4)


def test_included_netlist_is_read(cases):
    result = run_gate(cases, "gate_include.spice")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "rg_ohm") == pytest.approx(RG_2UM, rel=1e-4)


@pytest.mark.parametrize(
    "netlist, wider",
    [("gate_core_p_wider.spice", "m1p"), ("gate_core_n_wider.spice", "m1n")],
)
def test_the_larger_resistance_is_reported_in_either_order(cases, netlist, wider):
    resistances = gate.input_gate_resistances(cases / netlist, 48.2)
    assert resistances[wider] == pytest.approx(RG_4UM, rel=1e-4)
    assert min(resistances.values()) == pytest.approx(RG_2UM, rel=1e-4)
    result = run_gate(cases, netlist)
    assert printed(result.stdout, "rg_ohm") == pytest.approx(RG_4UM, rel=1e-4)


def test_kit_sheet_resistance_is_read():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert gate.sheet_resistance(Path(pdk_root) / gate.SHEET_FILE) == pytest.approx(48.2)


def test_case_sheet_resistance_is_read(cases):
    assert gate.sheet_resistance(cases / "gate_sheet.spice") == pytest.approx(48.2)


# BOARD AGREEMENT

def test_mismatched_board_value_fails(cases):
    result = run_gate(cases, "gate_core.spice", board="gate_board_off.spice")
    assert result.returncode != 0
    assert "rg_finger" in result.stderr
    assert "+12.0%" in result.stderr


def test_board_without_rg_finger_fails(cases):
    result = run_gate(cases, "gate_core.spice", board="gate_board_missing.spice")
    assert result.returncode != 0
    assert "sets no rg_finger" in result.stderr


def test_board_agreement_uses_both_devices(cases):
    resistances = gate.input_gate_resistances(cases / "gate_core_p_wider.spice", 48.2)
    errors = gate.board_errors(resistances, 0.446)
    assert len(errors) == 1 and "m1p" in errors[0]


# MISSING OR GARBLED INPUT

def test_missing_device_fails(cases):
    result = run_gate(cases, "gate_missing_device.spice")
    assert result.returncode != 0
    assert "no input device on g_n and s_n" in result.stderr


def test_missing_width_fails(cases):
    result = run_gate(cases, "gate_missing_w.spice")
    assert result.returncode != 0
    assert "the input device has no w" in result.stderr


def test_missing_nf_counts_one_finger(cases):
    # one 240 um finger: 48.2 ohm/sq x 240 um / (12 x 0.15 um)
    resistances = gate.input_gate_resistances(cases / "gate_missing_nf.spice", 48.2)
    assert resistances["m1n"] == pytest.approx(6426.67, rel=1e-4)
    result = run_gate(cases, "gate_missing_nf.spice")
    assert result.returncode != 0
    assert "rg_finger" in result.stderr


def test_extracted_fingers_are_found_by_their_nets(cases):
    # four 2 um fingers a side, some with drain and source swapped, beside a switch and a dummy
    resistances = gate.input_gate_resistances(cases / "gate_fingers.spice", 48.2)
    assert resistances["m1p"] == pytest.approx(48.2 * 2 / (12 * 0.15 * 4), rel=1e-6)
    assert resistances["m1n"] == pytest.approx(48.2 * 2 / (12 * 0.15 * 2), rel=1e-6)


def test_wrong_device_model_fails(cases):
    result = run_gate(cases, "gate_wrong_model.spice")
    assert result.returncode != 0
    assert "pfet_01v8" in result.stderr


def test_missing_netlist_fails(cases):
    result = run_gate(cases, "no_such_netlist.spice")
    assert result.returncode != 0
    assert "can't read netlist" in result.stderr


def test_unset_netlist_fails(cases):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run(
        [sys.executable, str(GATE), "--board", str(cases / "gate_board_ok.spice")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_garbled_sheet_value_fails(cases):
    result = run_gate(cases, "gate_core.spice", sheet="gate_sheet_garbled.spice")
    assert result.returncode != 0
    assert "sw_rp1" in result.stderr


def test_missing_kit_file_fails(cases, tmp_path):
    result = run_gate(cases, "gate_core.spice", sheet=None, environment={"PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "can't read kit file" in result.stderr
