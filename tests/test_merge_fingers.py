# ============================================================================
# test_merge_fingers.py  merging of extracted MOSFET fingers
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """.subckt half_core AC GATE PGND
X0 AC GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 PGND GATE AC PGND sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 AC GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 inp bias AC sky130_fd_pr__res_high_po_0p35 l=6.07
C0 AC GATE 2.4e-14
.ends half_core"""


SCHEMATIC = """.subckt power_nmos AC GATE PGND
XMN AC GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
.ends"""
ALLOWED = merge_fingers.schematic_devices(SCHEMATIC.split("\n"))


def test_schematic_devices_read_across_continuation_lines():
    assert ALLOWED == {("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 10.0, 2)}


def devices(lines):
    return [merge_fingers.parse(line) for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_merge_with_their_junctions():
    merged = merge_fingers.merge(NETLIST.split("\n"), ALLOWED)
    found = {params["l"]: (nets, params) for _, nets, _, params in devices(merged)}
    nets, params = found["0.5"]
    assert (params["w"], params["nf"]) == ("20", "2")
    assert nets == ["AC", "GATE", "PGND", "PGND"]
    assert float(params["ad"]) == pytest.approx(1.45 + 2.9)
    assert float(params["as"]) == pytest.approx(1.45 + 1.45)
    assert float(params["pd"]) == pytest.approx(10.29 + 20.58)


def test_other_length_and_other_lines_are_kept():
    merged = merge_fingers.merge(NETLIST.split("\n"), ALLOWED)
    assert devices(merged)[1][3]["l"] == "1"
    assert "nf" not in devices(merged)[1][3]
    assert "X3 inp bias AC sky130_fd_pr__res_high_po_0p35 l=6.07" in merged
    assert "C0 AC GATE 2.4e-14" in merged
    assert merged[-1] == ".ends half_core"


def test_parallel_devices_the_schematic_does_not_draw_as_fingers_stay_apart():
    lines = ["X0 VCTL vp y VCTL sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5",
             "X1 y vp VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5"]
    merged = devices(merge_fingers.merge(lines, ALLOWED))
    assert [params["w"] for _, _, _, params in merged] == ["2", "2"]
    assert all("nf" not in params for _, _, _, params in merged)


def test_a_device_that_already_has_fingers_is_refused():
    with pytest.raises(ValueError, match="nf=4"):
        merge_fingers.merge(["X0 AC GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=1 as=1 pd=1 ps=1"],
                            ALLOWED)
