# ============================================================================
# test_calibration.py  known-answer tests of the search-end checks
# ============================================================================

import numpy as np
import pytest

from pirogue_meas import MeasurementError, calibration, rect, rectifier

from test_rectifier import PERIOD, THRESHOLDS, table


def pulses(time, first):
    gate = np.zeros_like(time)
    for start in np.arange(first, 20) * PERIOD:
        gate[(time > start) & (time < start + 10e-9)] = 2.55
    return gate


def gated(columns, first=0.6):
    """Gate pulses of 10 ns in every cycle from the cycle numbered first on, half a cycle apart."""
    time = columns["time"]
    gate_a, gate_b = pulses(time, first), pulses(time, first + 0.5)
    return columns | {"gate_a": gate_a, "gate_b": gate_b, "clock_a": gate_a / 2.55 * 1.8, "clock_b": gate_b / 2.55 * 1.8}


def busy_until(time, end):
    return 1.8 * (time < end)


def test_search_end_known_answer():
    time = np.linspace(0, 10 * PERIOD, 10001)
    assert calibration.search_end(time, busy_until(time, 4.3 * PERIOD)) == pytest.approx(4.3 * PERIOD, abs=PERIOD / 1000)


def test_last_fall_is_the_search_end():
    time = np.linspace(0, 10 * PERIOD, 10001)
    busy = busy_until(time, 2 * PERIOD) + busy_until(time, 6 * PERIOD) - busy_until(time, 4 * PERIOD)
    assert calibration.search_end(time, busy) == pytest.approx(6 * PERIOD, abs=PERIOD / 1000)


def test_search_still_running_fails():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(MeasurementError, match="still high"):
        calibration.search_end(time, np.full_like(time, 1.8))


def test_search_never_seen_fails():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(MeasurementError, match="never rises"):
        calibration.search_end(time, np.zeros_like(time))


def test_end_cycle_from_the_first_gate_edge():
    columns = gated(table(), first=1.6)
    columns["cal_busy"] = busy_until(columns["time"], 10.6 * PERIOD)
    found = rect.figures(columns, 3.0, 8, THRESHOLDS)
    assert found["cal_end_cycle"] == pytest.approx(9.0, abs=0.01)
    assert found["vout_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_end_cycle_from_the_leading_half():
    columns = gated(table(), first=1.6)
    columns["clock_a"] = pulses(columns["time"], 2.6) / 2.55 * 1.8
    columns["cal_busy"] = busy_until(columns["time"], 10.6 * PERIOD)
    assert rect.figures(columns, 3.0, 8, THRESHOLDS)["cal_end_cycle"] == pytest.approx(8.5, abs=0.01)


def test_window_before_the_search_ended_fails():
    columns = gated(table())
    columns["cal_busy"] = busy_until(columns["time"], 15.0 * PERIOD)
    with pytest.raises(MeasurementError, match="before the search ended"):
        rect.figures(columns, 3.0, 8, THRESHOLDS)


def test_drifting_output_fails():
    columns = gated(table())
    time = columns["time"]
    columns["vout"] = columns["vout"] * (1 + 0.006 * time / time[-1])
    with pytest.raises(MeasurementError, match="drifts"):
        rect.figures(columns, 3.0, 8, THRESHOLDS)


def test_drift_just_inside_the_limit_passes():
    columns = gated(table())
    time = columns["time"]
    edges = rectifier.cycle_edges(time, columns["vin"], 8)
    slope = 0.0008 / (edges[-1] - edges[0] - PERIOD)
    columns["vout"] = columns["vout"] * (1 + slope * time)
    found = rect.figures(columns, 3.0, 8, THRESHOLDS)
    assert found["vout_drift_pct"] == pytest.approx(0.08, rel=0.02)


# ---------------------------------------------------------------------------
# Fixed codes
# ---------------------------------------------------------------------------

def fixed(columns):
    """A fixed-code run: the search still runs beside the codes and has not ended."""
    return columns | {"code_source": np.zeros_like(columns["time"]), "cal_busy": np.full_like(columns["time"], 1.8)}


def test_fixed_codes_need_no_search_end():
    found = rect.figures(fixed(gated(table())), 3.0, 8, THRESHOLDS, cal=0)
    assert list(found["gate_pulses_per_cycle"]) == [1, 1]
    assert "cal_end_cycle" not in found


def test_fixed_codes_keep_the_drift_check():
    columns = fixed(gated(table()))
    columns["vout"] = columns["vout"] * (1 + 0.006 * columns["time"] / columns["time"][-1])
    with pytest.raises(MeasurementError, match="drifts"):
        rect.figures(columns, 3.0, 8, THRESHOLDS, cal=0)


def test_calibrated_run_read_as_fixed_codes_fails():
    columns = gated(table())
    columns["cal_busy"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(MeasurementError, match="from rect_cal, not from fixed codes"):
        rect.figures(columns, 3.0, 8, THRESHOLDS, cal=0)


def test_fixed_codes_read_as_calibrated_fails():
    with pytest.raises(MeasurementError, match="from fixed codes, not from rect_cal"):
        rect.figures(fixed(gated(table())), 3.0, 8, THRESHOLDS)
