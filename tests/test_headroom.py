import re
from pathlib import Path

import pytest

from benches import load
from lofnoise.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "headroom"
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice"

headroom = load("headroom")


@pytest.fixture
def one_core(monkeypatch):
    monkeypatch.setattr(headroom, "SATURATED", {"lna_core": ("xm1p", "xm2p")})


def probes(netlist, schematic=CASES):
    return headroom.probes(schematic, CASES / netlist, schematic / "lofnoise_lna.spice")


def test_schematic_devices_probe_themselves(one_core):
    found = probes("lna_core.spice")
    assert found == {
        ("lna_core", "xm1p"): ["m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8"],
        ("lna_core", "xm2p"): ["m.xdut.xcore.xm2p.msky130_fd_pr__nfet_01v8"],
    }


def test_extracted_fingers_are_found_by_their_nets(one_core):
    found = probes("extracted.spice")
    assert found[("lna_core", "xm1p")] == ["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8",
                                           "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"]
    assert found[("lna_core", "xm2p")] == ["m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8",
                                           "m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8"]


def test_a_lost_finger_fails_on_width(one_core):
    with pytest.raises(NetlistError, match="add up to w = 2"):
        probes("extracted_finger_lost.spice")


def test_a_lost_device_fails(one_core):
    with pytest.raises(NetlistError, match="no finger of xm2p"):
        probes("extracted_device_lost.spice")


def test_devices_that_share_their_nets_fail(one_core):
    with pytest.raises(NetlistError, match="share their nets"):
        probes("extracted.spice", schematic=CASES / "shared_nets")


def test_a_device_missing_from_the_schematic_fails(monkeypatch):
    monkeypatch.setattr(headroom, "SATURATED", {"lna_core": ("xm1p", "xm9p")})
    with pytest.raises(NetlistError, match="has no xm9p"):
        probes("extracted.spice")


def test_a_block_missing_from_the_macro_fails(monkeypatch):
    monkeypatch.setattr(headroom, "SATURATED", {"lna_bias": ("xmr",)})
    with pytest.raises(NetlistError, match="holds no lna_bias"):
        probes("extracted.spice")


def test_margins_take_the_least_finger(one_core):
    found = probes("extracted.spice")
    printed = {"h0": 310.0, "h1": 290.0, "h2": 900.0, "h3": 910.0}
    margins = headroom.device_margins(found, printed)
    assert margins == {("lna_core", "xm1p"): 290.0, ("lna_core", "xm2p"): 900.0}


def test_a_finger_left_unprinted_fails(one_core):
    found = probes("extracted.spice")
    with pytest.raises(headroom.HeadroomError, match="printed no h3"):
        headroom.device_margins(found, {"h0": 1.0, "h1": 1.0, "h2": 1.0})


def test_the_deck_probes_every_finger(one_core):
    found = probes("extracted.spice")
    deck = headroom.deck_text("header.spice", "cells.spice", found)
    assert deck.count("save @m.xdut.xcore.x") == 4
    assert 'echo "h3 = $&h3"' in deck


def test_the_deck_holds_isense_low_as_in_use(one_core):
    deck = headroom.deck_text("header.spice", "cells.spice", probes("extracted.spice"))
    assert re.search(r"^\.param .*\bvsense=0$", deck, re.MULTILINE)
    assert "vsense={vdd}" not in deck


def test_every_saturated_device_is_in_the_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((SCHEMATIC / f"{cell}.spice").read_text()
                               for cell in ("lna_core", "lna_bias", "lna_tank", "lna_buffer", "lna_decap")))
    found = headroom.probes(SCHEMATIC, cells, SCHEMATIC / "lofnoise_lna.spice")
    assert set(found) == {(cell, device) for cell, devices in headroom.SATURATED.items() for device in devices}
    assert ("lna_core", "xm2p") in found and ("lna_core", "xm2n") in found


def test_the_sense_cascodes_are_left_out_in_use():
    core = headroom.SATURATED["lna_core"]
    assert {"xm3p", "xm3n"}.isdisjoint(core)
    assert {"xm1p", "xm1n", "xm2p", "xm2n"} <= set(core)
