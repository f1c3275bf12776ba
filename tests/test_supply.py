# ============================================================================
# test_supply.py  known-answer tests of the control power by block
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pirogue_meas import MeasurementError, rect, sweep_table, supply
from test_rectifier import PERIOD, OMEGA, table, write_thresholds

CASES = Path(__file__).parent / "cases"
PFET  = "sky130_fd_pr__pfet_g5v0d10v5"
NFET  = "sky130_fd_pr__nfet_g5v0d10v5"

# Mean current of each block, A
MEANS = {"half_core": 110e-6, "detector": 14e-6, "sample_delay": 16e-6, "sequencer": 20e-6,
         "bias": 30e-6, "shifters": 2e-6}
PATHS = {"half_core": ["xa.xcore.xm20", "xb.xcore.xm20", "xa.xcore.xm31"],
         "detector": ["xa.xsign.xmpe", "xb.xsign.xmpe"],
         "sample_delay": ["xa.xdelay.xmpe", "xb.xdelay.xmpe"],
         "sequencer": ["xa.xseq.xmp1", "xb.xseq.xmp1"],
         "bias": ["xbias.xm1"],
         "shifters": ["xup_pd.xmp1", "xup_on0.xmp2"]}


def vector(path, cell=PFET):
    return f"@m.xdut.{path}.m{cell}[id]"


def block_currents(time, vctl=2.8):
    """(vectors, pairs, mean current of each block).

    Each block's devices carry their share of MEANS with a ripple at the
    carrier that averages out. The first device of each block conducts
    back into the supply from a node above it for a tenth of each cycle,
    with its current given as a magnitude, as ngspice gives [id].
    """
    vectors, pairs, means = {}, {}, {}
    back = ((time / PERIOD) % 1) < 0.1
    for block, paths in PATHS.items():
        means[block] = 0.0
        for index, path in enumerate(paths):
            share = MEANS[block] / len(paths)
            name = f"i({vector(path)})"
            if index == 0:
                node = f"v(xdut.{path}.drain)"
                vectors[node] = np.where(back, vctl + 0.2, vctl - 1.0)
                vectors[name] = np.where(back, 0.5 * share, share)
                pairs[name] = node
                means[block] += 0.9 * share - 0.1 * 0.5 * share
            else:
                vectors[name] = share * (1 + 0.5 * np.sin(OMEGA * time + index))
                pairs[name] = None
                means[block] += share
    return vectors, pairs, means


# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------

def test_devices_with_one_channel_end_on_the_supply():
    cells = supply.read_subcircuits([CASES / "supply_macro.spice"])
    found = supply.supply_devices(cells)
    assert sorted(found) == sorted([("xbias.xmp", PFET, "vb"), ("xup_pd.xms", PFET, "xup_pd.mid"),
                                    ("xa.xcore.xmp", PFET, "xa.core_out"), ("xa.xsign.xms", PFET, "xa.xsign.mid"),
                                    ("xb.xcore.xmp", PFET, "xb.core_out"), ("xb.xsign.xms", PFET, "xb.xsign.mid")])
    assert all(line.startswith(".save @m.xdut.") for line in supply.save_lines(found))


def test_resistor_on_the_supply_fails(tmp_path):
    netlist = tmp_path / "macro.spice"
    netlist.write_text((CASES / "supply_macro.spice").read_text().replace(
        ".ends leaf_swapped", "XR VCTL mid GND sky130_fd_pr__res_high_po_0p35 l=10\n.ends leaf_swapped"))
    with pytest.raises(MeasurementError, match="not saved"):
        supply.supply_devices(supply.read_subcircuits([netlist]))


def test_plain_resistor_on_the_supply_fails(tmp_path):
    netlist = tmp_path / "macro.spice"
    netlist.write_text((CASES / "supply_macro.spice").read_text().replace(
        ".ends leaf_source", "R1 OUT VCTL 10k\n.ends leaf_source"))
    with pytest.raises(MeasurementError, match="R1 sits on VCTL"):
        supply.supply_devices(supply.read_subcircuits([netlist]))


def test_supply_joined_to_a_pin_fails(tmp_path):
    netlist = tmp_path / "macro.spice"
    netlist.write_text((CASES / "supply_macro.spice").read_text().replace(
        "xa      AC1 vb VCTL GND half", "xa      AC1 vb VCTL GND half\nXMPIN AC2 vb VCTL VCTL " + PFET + " w=1 l=0.5"))
    with pytest.raises(MeasurementError, match="pin AC2"):
        supply.supply_devices(supply.read_subcircuits([netlist]))


def test_missing_subcircuit_fails():
    cells = supply.read_subcircuits([CASES / "supply_macro.spice"])
    del cells["leaf_swapped"]
    with pytest.raises(MeasurementError, match="no subcircuit leaf_swapped"):
        supply.supply_devices(cells)


def test_device_outside_the_blocks_fails():
    with pytest.raises(MeasurementError, match="no block"):
        supply.save_lines([("xspare.xm1", PFET, None)])


# ---------------------------------------------------------------------------
# Power by block
# ---------------------------------------------------------------------------

def test_block_power_known_answer():
    time = np.linspace(0, 10 * PERIOD, 40001)
    vectors, pairs, means = block_currents(time)
    found = supply.block_power(time, np.full_like(time, 2.8), vectors, pairs, 0, 8 * PERIOD)
    for block, mean in means.items():
        assert found[f"control_power_{block}_mw"] == pytest.approx(2.8 * mean * 1e3, rel=2e-3)


def test_block_without_devices_fails():
    time = np.linspace(0, 10 * PERIOD, 4001)
    vectors, pairs, _ = block_currents(time)
    pairs = {name: node for name, node in pairs.items() if ".xbias." not in name}
    with pytest.raises(MeasurementError, match="bias"):
        supply.block_power(time, np.full_like(time, 2.8), vectors, pairs, 0, 8 * PERIOD)


def test_vector_missing_from_the_run_fails():
    time = np.linspace(0, 10 * PERIOD, 4001)
    vectors, pairs, _ = block_currents(time)
    del vectors[next(node for node in pairs.values() if node)]
    with pytest.raises(MeasurementError, match="saved no v"):
        supply.block_power(time, np.full_like(time, 2.8), vectors, pairs, 0, 8 * PERIOD)


def test_blocks_add_up_to_the_control_power(tmp_path):
    time = table()["time"]
    vectors, pairs, means = block_currents(time, vctl=2.55)
    total = sum(np.where(vectors[node] > 2.55, -1, 1) * vectors[name] if node else vectors[name]
                for name, node in pairs.items())
    columns = table(ictl=total)
    vectors |= {"time": time, "v(vctl)": columns["vctl"]}
    found = rect.figures(columns, 3.0, 16, rect.read_thresholds(write_thresholds(tmp_path / "vth.txt")),
                         devices=(vectors, pairs))
    parts = sum(found[f"control_power_{block}_mw"] for block in MEANS)
    assert parts == pytest.approx(found["control_power_mw"], rel=1e-6)
    assert found["control_power_mw"] == pytest.approx(2.55 * sum(means.values()) * 1e3, rel=2e-3)


def test_supply_file_without_vctl_fails(tmp_path):
    columns = table()
    vectors, pairs, _ = block_currents(columns["time"])
    vectors["time"] = columns["time"]
    with pytest.raises(MeasurementError, match="v\\(vctl\\)"):
        rect.figures(columns, 3.0, 16, rect.read_thresholds(write_thresholds(tmp_path / "vth.txt")),
                     devices=(vectors, pairs))


def test_save_list_read_back(tmp_path):
    devices = [("xa.xsign.xmpe", PFET, "xa.xsign.vs"), ("xbias.xm1", NFET, None)]
    path = tmp_path / "saves.spice"
    path.write_text("* saves\n" + "\n".join(supply.save_lines(devices)) + "\n")
    assert supply.read_pairs(path) == {f"i({vector('xa.xsign.xmpe')})": "v(xdut.xa.xsign.vs)",
                                       f"i({vector('xbias.xm1', NFET)})": None}
    path.write_text(".save v(vctl)\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        supply.read_pairs(path)


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def write_raw(path, vectors, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype(np.float64).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_raw_file_read_back(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "v(vctl)": 2.8 + time, vector("xbias.xm1"): 3e-5 * np.ones_like(time)}
    write_raw(tmp_path / "run.raw", vectors)
    found = supply.read_raw(tmp_path / "run.raw")
    for name, values in vectors.items():
        assert np.array_equal(found[name], values)


def test_truncated_or_missing_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(vctl)": time}, cut=8)
    with pytest.raises(MeasurementError, match="not 2 vectors"):
        supply.read_raw(tmp_path / "run.raw")
    with pytest.raises(MeasurementError, match="cannot read"):
        supply.read_raw(tmp_path / "none.raw")


# ---------------------------------------------------------------------------
# Table of runs
# ---------------------------------------------------------------------------

def write_run(folder, post=None, run="emf_amplitude = 0.97\n"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_table_keeps_failures(tmp_path):
    root = tmp_path / "ss_hot"
    good = "".join(f"{key} = {value}\n" for key, value in [
        ("pce_pct", 84.2), ("vcr", 0.945), ("control_power_mw", 1.04), ("reverse_ns_nmos_a", 0),
        ("reverse_ns_nmos_b", 0.1), ("vout_drift_pct", 0.01), ("cal_end_cycle", 59.9),
        ("code_on_a", 2), ("code_off_a", 5), ("code_on_b", 3), ("code_off_b", 4)])
    write_run(root / "spec/rect/ss_hot_sample_1", good)
    write_run(root / "spec/rect/ss_hot_sample_2", "Error: input peak 12.000 V is not within 1% of 3 V\n")
    write_run(root / "spec/rect/ss_hot_sample_3")
    text = sweep_table.table(sweep_table.runs([root]), "Runs", "make rect-seeds")
    assert "84.20" in text and "     - 2\n     - 5\n     - 3\n     - 4\n" in text
    assert "failed: input peak 12.000 V" in text
    assert "failed: ngspice failed" in text
