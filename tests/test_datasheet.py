# ============================================================================
# test_datasheet.py  reading a sign-off run for the datasheet
# ============================================================================

import json

import pytest

from pirogue_meas import MeasurementError, datasheet

VALUES = """row,where,value,unit,netlist
pce,tt vpk=3.0,84.2,%,schematic
pce,ff_hot vpk=3.0,81.4,%,schematic
pce,ss_cold vpk=3.0,85.4,%,schematic
reverse_conduction,tt vpk=3.0,8.2,ns,schematic
reverse_conduction,ss_hot vpk=3.0 sample 3,9.3,ns,schematic
"""

CODES = """# calmodel code trajectory: cycles from the first gate edge, time, codes, CAL_BUSY
cycle time_s code_on_a code_off_a code_on_b code_off_b cal_busy
-0.869 8.500000e-10 4 4 4 4 1
41.012 3.089465e-06 2 2 2 6 1
50.021 3.753825e-06 1 3 3 7 1
68.026 5.016885e-06 1 2 3 6 0
"""

PCE = {"tt": (83.0, 84.2, 82.5), "ss_cold": (84.0, 85.4, 84.1), "ss_hot": (82.0, 83.3, 82.2), "ff_hot": (80.0, 81.4, 81.0)}
ROW_PCE = {"name": "pce", "figure": "rect.pce_pct", "min": 75}
ROW_REVERSE = {"name": "reverse_conduction", "figure": "rect.reverse_ns", "max": 1.5}


def run_at(folder, name, figures):
    folder = folder / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return folder


def rect_runs(run):
    for corner, values in PCE.items():
        for level, pce in zip(datasheet.LEVELS, values):
            run_at(run / "spec" / "rect", f"{corner}_vpk_{level}", {"pce_pct": pce, "vcr": level / 10 + 0.6})
    run_at(run / "spec" / "rect", "tt_vpk_3.0_sample_1", {"pce_pct": 10.0, "vcr": 0.1})


def test_values_and_worst_in_both_orders(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    rows = datasheet.read_values(tmp_path / "values.csv")
    assert [row["value"] for row in rows] == [84.2, 81.4, 85.4, 8.2, 9.3]
    pce = [row for row in rows if row["row"] == "pce"]
    assert datasheet.worst(ROW_PCE, pce)["where"] == "ff_hot vpk=3.0"
    assert datasheet.worst(ROW_PCE, pce[::-1])["where"] == "ff_hot vpk=3.0"
    reverse = [row for row in rows if row["row"] == "reverse_conduction"]
    assert datasheet.worst(ROW_REVERSE, reverse)["value"] == 9.3
    assert datasheet.worst(ROW_REVERSE, reverse[::-1])["value"] == 9.3
    assert datasheet.limit_text({"min": 1, "max": 1}) == "exactly 1"
    assert datasheet.limit_text({"max": 1.5, "unit": "ns"}) == "at most 1.5 ns"


def test_values_missing_column_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace(",netlist", ""))
    with pytest.raises(MeasurementError, match="no column netlist"):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such table"):
        datasheet.read_values(tmp_path / "values.csv")


def test_codes_known_answer(tmp_path):
    (tmp_path / "calmodel_codes.txt").write_text(CODES)
    codes = datasheet.read_codes(tmp_path / "calmodel_codes.txt")
    assert list(codes["cycle"]) == [-0.869, 41.012, 50.021, 68.026]
    assert list(codes["code_on_a"]) == [4, 2, 1, 1]
    assert list(codes["code_off_a"]) == [4, 2, 3, 2]
    assert list(codes["code_on_b"]) == [4, 2, 3, 3]
    assert list(codes["code_off_b"]) == [4, 6, 7, 6]
    assert list(codes["cal_busy"]) == [1, 1, 1, 0]


def test_codes_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such code trajectory"):
        datasheet.read_codes(tmp_path / "calmodel_codes.txt")
    (tmp_path / "calmodel_codes.txt").write_text(CODES.replace("code_off_b ", ""))
    with pytest.raises(MeasurementError, match="name the columns"):
        datasheet.read_codes(tmp_path / "calmodel_codes.txt")
    (tmp_path / "calmodel_codes.txt").write_text(CODES.replace("50.021", "fifty"))
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        datasheet.read_codes(tmp_path / "calmodel_codes.txt")


def test_level_curves_known_answer(tmp_path):
    rect_runs(tmp_path)
    curves = datasheet.level_curves(tmp_path)
    assert list(curves["ff_hot"]["pce_pct"]) == list(PCE["ff_hot"])
    assert list(curves["tt"]["pce_pct"]) == list(PCE["tt"])
    assert list(curves["ss_hot"]["vcr"]) == pytest.approx([0.88, 0.9, 0.96])


def test_level_missing_fails(tmp_path):
    rect_runs(tmp_path)
    (tmp_path / "spec" / "rect" / "ss_hot_vpk_3.6" / "post.log").unlink()
    with pytest.raises(MeasurementError, match="no run.log, post.log or command.log"):
        datasheet.level_curves(tmp_path)
    (tmp_path / "spec" / "rect" / "ss_hot_vpk_3.6" / "run.log").write_text("vcr = 0.9\n")
    with pytest.raises(MeasurementError, match="no figure pce_pct"):
        datasheet.level_curves(tmp_path)


def test_load_curve_needs_its_runs(tmp_path):
    rect_runs(tmp_path)
    with pytest.raises(MeasurementError, match="pce_load"):
        datasheet.load_curve(tmp_path)
    for load, pce in ((500, 80.5), (2000, 83.5), (5000, 70.1)):
        run_at(tmp_path / "spec" / "rect", f"tt_rload_{load}_vpk_3.0", {"pce_pct": pce})
    loads, pce = datasheet.load_curve(tmp_path)
    assert list(loads) == [500, 1000, 2000, 5000]
    assert list(pce) == [80.5, 84.2, 83.5, 70.1]


def test_release_times_from_the_command(tmp_path):
    folder = run_at(tmp_path, "tt_vpk_3.0", {"wake_us": 0.5})
    (folder / "post.log.cmd").write_text(
        "cd /x && bash -e -c 'python3 -m pirogue_meas.wake $SIGNOFF_DIR/wake.txt --t-pd 5.15e-6 --t-release 6.65e-6'\n")
    assert datasheet.release_times(folder) == (5.15e-6, 6.65e-6)
    (folder / "post.log.cmd").write_text("python3 -m pirogue_meas.wake wake.txt --t-pd 5.15e-6\n")
    with pytest.raises(MeasurementError, match="no --t-release"):
        datasheet.release_times(folder)


def test_status_from_the_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": [
        {"name": "pce", "status": "pass", "text": ""},
        {"name": "reverse_conduction", "status": "fail", "text": "", "pending": "PMOS pair"}]}}}))
    verdict, failed, items = datasheet.report_items(tmp_path / "report.json")
    assert (verdict, failed) == ("OPEN", [])
    assert datasheet.status(ROW_PCE, {"value": 81.4}, items["pce"]) == "met"
    assert datasheet.status(ROW_REVERSE, {"value": 9.3}, items["reverse_conduction"]) == "missed, open item"
    with pytest.raises(MeasurementError, match="disagree"):
        datasheet.status(ROW_PCE, {"value": 70.0}, items["pce"])
    with pytest.raises(MeasurementError, match="no item"):
        datasheet.status({**ROW_PCE, "name": "vcr"}, {"value": 0.9}, None)
    assert datasheet.status({**ROW_PCE, "stretch": True, "min": 85}, {"value": 84.2}, None) == "stretch, missed"


def test_report_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such report"):
        datasheet.report_items(tmp_path / "report.json")
