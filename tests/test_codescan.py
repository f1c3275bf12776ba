# ============================================================================
# test_codescan.py  known-answer tests of the code scan figures
# ============================================================================

import numpy as np
import pytest

from pirogue_meas import MeasurementError, codescan, rectifier

PERIOD = 1 / rectifier.FREQUENCY
T_SCAN = 1e-6


def scan_run(on_centre=2.5, off_centre=4.2, cycles_per_code=5, codes=8, fall_steps=None):
    """Drains that swing between a high phase and a conduction phase, with
    the drain at turn-on and the current at turn-off set by the code."""
    stop = T_SCAN + (codes * cycles_per_code + 1.5) * PERIOD
    time = np.arange(0, stop, 10e-12)
    columns = {"time": time}
    for switch, phase in (("a", 0.6), ("b", 0.1)):
        gate, current = np.zeros_like(time), np.zeros_like(time)
        drain = np.full_like(time, -0.05)
        for cycle in range(-1, codes * cycles_per_code + 1):
            code = min(max(cycle // cycles_per_code, 0), codes - 1)
            rise = T_SCAN + (cycle + phase) * PERIOD
            high = rise - 0.5 * PERIOD
            drain[(time >= high) & (time < high + 0.35 * PERIOD)] = 3.0
            drain[(time > rise - 1e-9) & (time < rise + 1e-9)] = (code - on_centre) * 0.1
            fall = rise + 10e-9 - (0 if fall_steps is None else sum(fall_steps[:code]))
            zero = fall - (code - off_centre) * 0.5e-9
            gate[(time >= rise) & (time < fall)] = 2.5
            channel = (time >= rise) & (time < fall + 0.3e-9)
            current[channel] = 16e-3 * (zero - time[channel]) / 10e-9
        columns |= {f"gate_{switch}": gate, f"ac_{switch}": drain, f"iswitch_{switch}": current}
    return columns


def test_centre_codes_known_answer():
    found = codescan.figures(scan_run(), T_SCAN, 5, 2, 0.8, "on")
    assert found["on_centre_code"] == pytest.approx(2.5, abs=0.02)
    assert found["on_drain_mv_0"] == pytest.approx(-250, abs=1)
    found = codescan.figures(scan_run(), T_SCAN, 5, 2, 0.8, "off")
    assert found["off_centre_code"] == pytest.approx(4.2, abs=0.02)
    assert found["off_current_ma_0"] == pytest.approx(16 * 2.1 / 10, abs=0.05)
    assert found["most_pulses"] == 1


def test_late_and_early_are_not_swapped():
    found = codescan.figures(scan_run(), T_SCAN, 5, 2, 0.8, "off")
    assert found["off_current_ma_0"] > 0 > found["off_current_ma_7"]


def test_centre_beyond_the_range_is_extrapolated():
    columns = scan_run(on_centre=9.5, off_centre=-0.5)
    assert codescan.figures(columns, T_SCAN, 5, 2, 0.8, "on")["on_centre_code"] == 8
    assert codescan.figures(columns, T_SCAN, 5, 2, 0.8, "off")["off_centre_code"] == pytest.approx(-0.5, abs=0.02)


@pytest.mark.parametrize("values, expected", [([-3, -1, 1, 3], 1.5), ([3, 1, -1, -3], 1.5), ([0.5, 1, 2, 3], -0.35 / 0.85)])
def test_centre_in_either_direction(values, expected):
    assert codescan.centre(np.arange(4), values) == pytest.approx(expected)


def test_short_scan_fails():
    columns = {name: values[: len(values) // 2] for name, values in scan_run().items()}
    with pytest.raises(MeasurementError, match="whole scan"):
        codescan.figures(columns, T_SCAN, 5, 2, 0.8, "on")


def test_missing_pulses_fail():
    columns = scan_run()
    columns["gate_a"][columns["time"] > T_SCAN + 12 * PERIOD] = 0
    columns["gate_b"][columns["time"] > T_SCAN + 12 * PERIOD] = 0
    with pytest.raises(MeasurementError, match="gate pulse"):
        codescan.figures(columns, T_SCAN, 5, 2, 0.8, "on")


def test_turn_off_steps_known_answer():
    steps = [0.5e-9, 0.4e-9, 0.6e-9, 0.5e-9, 0.35e-9, 0.5e-9, 0.45e-9]
    found = codescan.figures(scan_run(fall_steps=steps), T_SCAN, 5, 2, 0.8, "off")
    assert found["off_step_min_ns"] == pytest.approx(0.35, abs=0.01)
    assert found["off_step_max_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["off_monotonic"] == 1
    assert found["off_turn_off_ns_0"] - found["off_turn_off_ns_7"] == pytest.approx(3.3, abs=0.01)


def test_turn_off_steps_not_monotonic():
    steps = [0.5e-9, -0.2e-9, 0.6e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9]
    found = codescan.figures(scan_run(fall_steps=steps), T_SCAN, 5, 2, 0.8, "off")
    assert found["off_step_min_ns"] == pytest.approx(-0.2, abs=0.01)
    assert found["off_monotonic"] == 0
