# ============================================================================
# test_wake_powerup.py  known-answer tests of the wake and powerup figures
# ============================================================================

import numpy as np
import pytest

from pirogue_meas import MeasurementError, powerup, rectifier, wake

PERIOD = 1 / rectifier.FREQUENCY
OMEGA  = 2 * np.pi * rectifier.FREQUENCY
T_PD, T_RELEASE, TAU = 2e-6, 4e-6, 0.5e-6


def wake_run(tau=TAU, bias_tau=100e-9, stop=8e-6, search_end=1.2e-6):
    time = np.linspace(1e-6, stop, int((stop - 1e-6) / PERIOD * 200))
    vin = 3.0 * np.sin(OMEGA * time + 0.3)
    iin = 2 * 8e-3 / 3.0 * np.sin(OMEGA * time + 0.3)
    since = np.clip(time - T_RELEASE, 0, None)
    vout = np.where(time < T_PD, 2.55, np.where(time < T_RELEASE, 2.0, 2.55 - 0.55 * np.exp(-since / tau)))
    ripple = 1 + 0.1 * np.sin(2 * OMEGA * time)
    ibias = np.where(time < T_RELEASE, 0, 10e-6 * (1 - np.exp(-since / bias_tau)) * ripple)
    ibias = np.where(time < T_PD, 10e-6, ibias)
    busy = np.where(time < search_end, 1.8, 0.0)
    return {"time": time, "vin": vin, "iin": iin, "vout": vout, "ibias": ibias, "cal_busy": busy}


def test_wake_known_answer():
    found = wake.figures(wake_run(), T_PD, T_RELEASE)
    assert found["settled_pce_pct"] == pytest.approx(100 * 2.55 ** 2 / 1000 / 8e-3, rel=2e-3)
    expected = TAU * np.log(0.55 / (2.55 - np.sqrt((found["settled_pce_pct"] - 2) / 100 * 8e-3 * 1000)))
    assert found["wake_us"] * 1e-6 == pytest.approx(expected, abs=1.5 * PERIOD)
    assert found["bias_settle_ns"] == pytest.approx(100 * np.log(20), abs=PERIOD * 1e9)


def test_slower_recovery_takes_longer():
    quick = wake.figures(wake_run(), T_PD, T_RELEASE)["wake_us"]
    slow = wake.figures(wake_run(tau=2 * TAU), T_PD, T_RELEASE)["wake_us"]
    assert slow == pytest.approx(2 * quick, rel=0.1)


def test_no_recovery_fails():
    with pytest.raises(MeasurementError, match="not back"):
        wake.figures(wake_run(tau=20e-6), T_PD, T_RELEASE)


def test_search_ending_in_the_settled_cycles_fails():
    with pytest.raises(MeasurementError, match="before the search ended"):
        wake.figures(wake_run(search_end=T_PD - 3 * PERIOD), T_PD, T_RELEASE)


def test_wake_truncated_fails():
    columns = {name: values[:len(values) // 3] for name, values in wake_run().items()}
    with pytest.raises(MeasurementError, match="span"):
        wake.figures(columns, T_PD, T_RELEASE)


def powerup_run(bits_high=("on_a2", "off_a2", "on_b2", "off_b2"), pulses=1):
    stop, t_vdd = 5e-6, 3e-6
    time = np.linspace(0, stop, int(stop / PERIOD * 400))
    vout = np.full_like(time, 2.4)
    columns = {"time": time, "vin": 3.0 * np.sin(OMEGA * time + 0.3), "vout": vout,
               "logic": np.where(time < t_vdd, 0, 1.8)}
    for gate, phase in (("gate_a", 0.6), ("gate_b", 0.1)):
        signal = np.zeros_like(time)
        for start in (np.arange(80) + phase) * PERIOD:
            for pulse in range(pulses):
                begin = start + pulse * 15e-9
                signal[(time > begin) & (time < begin + 8e-9)] = 2.4
        columns[gate] = signal
    for bit in ["pd_h"] + [f"{code}{bit}" for code in powerup.CODES for bit in range(3)]:
        columns[bit] = np.full_like(time, 2.4 if bit in bits_high else 0.0)
    return columns, t_vdd


def test_powerup_known_answer():
    found = powerup.figures(*powerup_run())
    assert found["pulses_before_vdd"] == [1, 1]
    assert (found["code_on_absent"], found["code_off_absent"], found["pd_absent"]) == ([4, 4], [4, 4], 0)


def test_powerup_sees_other_codes_and_double_pulses():
    found = powerup.figures(*powerup_run(bits_high=("on_a0", "on_b0", "off_a1", "off_b1", "pd_h"), pulses=2))
    assert found["pulses_before_vdd"] == [2, 2]
    assert (found["code_on_absent"], found["code_off_absent"], found["pd_absent"]) == ([1, 1], [2, 2], 1)


@pytest.mark.parametrize("odd", ["on_a2", "on_b2", "off_a2", "off_b2"])
def test_powerup_one_half_off_code_4_is_seen(odd):
    bits = {"on_a2", "off_a2", "on_b2", "off_b2"} - {odd}
    found = powerup.figures(*powerup_run(bits_high=tuple(bits)))
    edge = odd.split("_")[0]
    assert found[f"code_{edge}_absent"] == [0, 4]
    other = "off" if edge == "on" else "on"
    assert found[f"code_{other}_absent"] == [4, 4]


def test_powerup_with_logic_supply_early_fails():
    columns, t_vdd = powerup_run()
    with pytest.raises(MeasurementError, match="present"):
        powerup.figures(columns | {"logic": np.full_like(columns["time"], 1.8)}, t_vdd)
