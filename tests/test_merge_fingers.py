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


def devices(lines):
    return [merge_fingers.parse(line) for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_merge_with_their_junctions():
    merged = merge_fingers.merge(NETLIST.split("\n"))
    found = {params["l"]: (nets, params) for _, nets, _, params in devices(merged)}
    nets, params = found["0.5"]
    assert (params["w"], params["nf"]) == ("20", "2")
    assert nets == ["AC", "GATE", "PGND", "PGND"]
    assert float(params["ad"]) == pytest.approx(1.45 + 2.9)
    assert float(params["as"]) == pytest.approx(1.45 + 1.45)
    assert float(params["pd"]) == pytest.approx(10.29 + 20.58)


def test_other_length_and_other_lines_are_kept():
    merged = merge_fingers.merge(NETLIST.split("\n"))
    assert devices(merged)[1][3]["nf"] == "1"
    assert "X3 inp bias AC sky130_fd_pr__res_high_po_0p35 l=6.07" in merged
    assert "C0 AC GATE 2.4e-14" in merged
    assert merged[-1] == ".ends half_core"


def test_a_device_that_already_has_fingers_is_refused():
    with pytest.raises(ValueError, match="nf=4"):
        merge_fingers.merge(["X0 AC GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=1 as=1 pd=1 ps=1"])
