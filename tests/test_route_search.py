import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import route_search  # noqa: E402

# A NAND2 feeding an inverter, with the NAND's B device far from A.
NETLIST = """* nand
.subckt case A B Z VGND VPWR VPB VNB
XMNA y A n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPB y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* inverter
XMNZ Z y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPZ Z y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
"""


@pytest.fixture
def columns(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(NETLIST)
    columns, devices = route_search.read_columns(path)
    assert devices == 6
    return columns


def test_committed_adder_has_28_columns():
    columns, devices = route_search.read_columns(ROOT / "cells" / "chime_fa_dr_1" / "chime_fa_dr_1.spice")
    assert devices == 56
    assert len(columns) == 28


def test_nand_is_one_chain(columns):
    arrangement = route_search.best_flips(columns, [0, 1])
    _, _, breaks = route_search.layout_of(columns, arrangement)
    assert breaks == 0


def test_nets_across_each_gate(columns):
    # B, inverter, A: B and the inverter share a rail contact, and n and y
    # both run from B's contacts over the inverter to A's.
    profile, breaks = route_search.density(columns, route_search.best_flips(columns, [1, 2, 0]))
    assert breaks == 1
    counts = {net: nets for net, nets in profile}
    assert counts["B"] == ["n", "y", "B"]
    assert counts["y"] == ["n", "y"]
    assert counts["A"] == ["n", "A"]
    # The same gates in the other order put B beside A and y nowhere across.
    profile, _ = route_search.density(columns, route_search.best_flips(columns, [2, 0, 1]))
    assert max(len(nets) for _, nets in profile) < 3


@pytest.mark.parametrize("tracks, over", [(2, True), (3, False)])
def test_gate_just_past_the_tracks(columns, tracks, over):
    text = route_search.report(columns, route_search.best_flips(columns, [1, 2, 0]), tracks)
    assert ("over" in text) is over


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        route_search.read_columns(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("* s\nXMNA y A\n", "unreadable"),
    ("* s\nXMNA y A n VNB resistor\n", "unknown device model"),
    (NETLIST.replace("XMPB y B", "XMPB y C"), "unpaired"),
    ("* nothing\n", "no devices"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        route_search.read_columns(path)


def test_command_fails_on_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "route_search.py"), str(tmp_path / "absent.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
