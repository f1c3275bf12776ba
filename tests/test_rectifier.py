# ============================================================================
# test_rectifier.py  known-answer tests of the rectifier measurement
# ============================================================================

import numpy as np
import pytest

from pirogue_meas import MeasurementError, rect, rectifier, waveform

PERIOD = 1 / rectifier.FREQUENCY
OMEGA  = 2 * np.pi * rectifier.FREQUENCY


def sine_run(cycles=20, vpk=3.0, ipk=8e-3, vout=2.55, phase=0.3, points=400):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return time, vpk * np.sin(OMEGA * time + phase), ipk * np.sin(OMEGA * time + phase), np.full_like(time, vout)


def table(**columns):
    """A full rect-bench table around a clean sine input."""
    time, vin, iin, vout = sine_run()
    base = {"time": time, "vin": vin, "iin": iin, "vout": vout, "vctl": vout, "ictl": np.full_like(time, 0.2e-3),
            "gate_a": np.zeros_like(time), "gate_b": np.zeros_like(time),
            "ac1": vin / 2, "ac2": -vin / 2,
            "cal_busy": 1.8 * (time < 2 * PERIOD), "clock_a": 1.8 * (time > 0.5 * PERIOD), "clock_b": np.zeros_like(time),
            "code_source": np.ones_like(time), "iload": vout / 1000, **logic_supply(time),
            **{name: np.full_like(time, value) for name, value in CODES.items()}}
    return base | columns


CODES = {"code_on_a": 3, "code_off_a": 5, "code_on_b": 2, "code_off_b": 6}


def logic_supply(time, mean=4e-6):
    """VDD with a ripple at twice the carrier and a current in phase with it.

    Over whole cycles the current averages to mean, and the power to
    1.8 V times mean plus half the product of the ripples.
    """
    ripple = np.sin(2 * OMEGA * time + 0.3)
    return {"vdd": 1.8 + 0.01 * ripple, "ivdd": mean * (1 + ripple)}


def write_thresholds(path, text="vth_n = 0.72\nvth_p = -0.95\n"):
    path.write_text(text)
    return str(path)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_input_power_of_a_sine():
    time, vin, iin, _ = sine_run()
    edges = rectifier.cycle_edges(time, vin, 16)
    assert rectifier.input_power(time, vin, iin, edges[0], edges[-1]) == pytest.approx(3.0 * 8e-3 / 2, rel=1e-3)


def test_doubled_current_doubles_input_power():
    time, vin, iin, _ = sine_run()
    edges = rectifier.cycle_edges(time, vin, 16)
    single = rectifier.input_power(time, vin, iin, edges[0], edges[-1])
    assert rectifier.input_power(time, vin, 2 * iin, edges[0], edges[-1]) == pytest.approx(2 * single, rel=1e-6)


def test_quadrature_current_carries_no_power():
    time, vin, _, _ = sine_run()
    current = 8e-3 * np.sin(OMEGA * time + 0.3) + 5e-3 * np.cos(OMEGA * time + 0.3)
    edges = rectifier.cycle_edges(time, vin, 16)
    assert rectifier.average(time, vin * current, edges[0], edges[-1]) == pytest.approx(12e-3, rel=1e-3)


def test_swapped_probe_is_refused():
    time, vin, iin, _ = sine_run()
    edges = rectifier.cycle_edges(time, vin, 16)
    with pytest.raises(MeasurementError, match="reversed"):
        rectifier.input_power(time, vin, -iin, edges[0], edges[-1])


def test_efficiency_known_answer():
    time, vin, iin, vout = sine_run()
    edges = rectifier.cycle_edges(time, vin, 16)
    pce, pin, pout = rectifier.efficiency(time, vin, iin, vout, edges)
    assert pout == pytest.approx(2.55 ** 2 / 1000, rel=1e-9)
    assert pce == pytest.approx(100 * 2.55 ** 2 / 1000 / 12e-3, rel=1e-3)


def test_output_above_input_is_refused():
    time, vin, iin, vout = sine_run(ipk=1e-3)
    with pytest.raises(MeasurementError, match="exceeds"):
        rectifier.efficiency(time, vin, iin, vout, rectifier.cycle_edges(time, vin, 16))


# ---------------------------------------------------------------------------
# Cycles and truncation
# ---------------------------------------------------------------------------

def test_cycle_edges_are_rising_crossings():
    time, vin, _, _ = sine_run(phase=0.3)
    edges = rectifier.cycle_edges(time, vin, 16)
    expected = (np.arange(1, 21) * 2 * np.pi - 0.3) / OMEGA
    assert edges == pytest.approx(expected[-17:], abs=1e-12)


def test_truncated_waveform_is_refused():
    time, vin, _, _ = sine_run(cycles=10)
    with pytest.raises(MeasurementError, match="whole cycles"):
        rectifier.cycle_edges(time, vin, 16)


def test_wrong_frequency_is_refused():
    time = np.linspace(0, 40 * PERIOD, 16001)
    with pytest.raises(MeasurementError, match="not 73"):
        rectifier.cycle_edges(time, np.sin(0.5 * OMEGA * time + 0.3), 16)


# ---------------------------------------------------------------------------
# Switching
# ---------------------------------------------------------------------------

THRESHOLDS = {"n": 0.72, "p": 0.95}


def late_turn_off(time, start, forward_ns, late_ns, gate_high=2.6, slope=16e6, ron=8.0, peak=16e-3):
    """Drain voltage and gate of an NMOS that closes as its drain falls
    through zero and opens late_ns after the current's zero crossing. The
    drain rises at slope (V/s) while the switch
    stays closed, and flies up at 2 V/ns from 0.2 ns after it opens."""
    zero = start + forward_ns * 1e-9
    opened = zero + late_ns * 1e-9
    forward = (time >= start) & (time < zero)
    late = (time >= zero) & (time < opened)
    drain = np.where(time < start, np.clip(0.19e9 * (start - time), 0, 1.0),
                     slope * late_ns * 1e-9 + np.clip(2e9 * (time - opened - 0.2e-9), 0, 1.0))
    drain[forward] = -ron * peak * np.sin(np.pi * (time[forward] - start) / (forward_ns * 1e-9))
    drain[late] = slope * (time[late] - zero)
    gate = gate_high * ((time >= start) & (time < opened))
    return drain, gate


def test_reverse_time_known_answer():
    time = np.linspace(0, PERIOD, 20001)
    drain, gate = late_turn_off(time, 20e-9, 10, 1.2)
    margin_ns = rectifier.REVERSE_MARGIN / 16e6 * 1e9
    assert rectifier.reverse_time(time, drain, gate, 0, PERIOD, 0.72) == pytest.approx((1.2 - margin_ns) * 1e-9, abs=5e-12)


def test_doubled_late_time_doubles_the_figure():
    time = np.linspace(0, PERIOD, 20001)
    once = rectifier.reverse_time(time, *late_turn_off(time, 20e-9, 10, 1.0), 0, PERIOD, 0.72)
    twice = rectifier.reverse_time(time, *late_turn_off(time, 20e-9, 10, 2.0 - 0.125), 0, PERIOD, 0.72)
    assert twice == pytest.approx(2 * once, abs=1e-11)


def test_gate_charge_spike_is_not_reverse_conduction():
    # The gate slews at 5 V/ns with the drain below ground, and the switch
    # opens as the drain crosses zero, so the channel never reverses.
    time = np.linspace(0, PERIOD, 20001)
    drain, _ = late_turn_off(time, 20e-9, 10, 0)
    gate = np.clip(5e9 * (time - 20e-9), 0, 2.6) * (time < 30e-9)
    assert rectifier.reverse_time(time, drain, gate, 0, PERIOD, 0.72) == 0


def test_gate_between_threshold_and_a_third_of_the_supply_counts():
    time = np.linspace(0, PERIOD, 20001)
    drain, gate = late_turn_off(time, 20e-9, 10, 1.5, gate_high=0.8)
    assert rectifier.reverse_time(time, drain, gate, 0, PERIOD, 0.72) > 1.3e-9
    assert rectifier.reverse_time(time, drain, gate, 0, PERIOD, 0.85) == 0


def test_reversed_drain_with_the_gate_off_is_not_reverse_conduction():
    time = np.linspace(0, PERIOD, 20001)
    drain, gate = late_turn_off(time, 20e-9, 10, 0)
    assert np.max(drain) > 0.5
    assert rectifier.reverse_time(time, drain, gate, 0, PERIOD, 0.72) == 0


def test_pmos_held_on_past_the_output_reads_its_length():
    # MP1 joins AC1 to VRECT with AC2 as gate. AC2 stays at ground for 1.5 ns
    # after AC1 has fallen 50 mV below VRECT.
    time = np.linspace(0, PERIOD, 20001)
    vout = np.full_like(time, 2.6)
    ac1 = np.where((time > 20e-9) & (time < 30e-9), 2.65, 2.55)
    ac2 = np.where((time > 20e-9) & (time < 31.5e-9), 0.0, 2.0)
    columns = {"ac1": ac1, "ac2": ac2, "vout": vout, "gate_a": np.zeros_like(time), "gate_b": np.zeros_like(time)}
    found = {name: rectifier.reverse_time(time, voltage, drive, 0, PERIOD, THRESHOLDS[kind])
             for name, (voltage, drive, kind) in rect.channels(columns).items()}
    assert found["pmos_1"] == pytest.approx(1.5e-9, abs=5e-12)
    assert found["pmos_2"] == found["nmos_a"] == found["nmos_b"] == 0


@pytest.mark.parametrize("late_ns", [(1.2, 0.6), (0.6, 1.2)])
def test_nmos_figure_is_the_later_nmos_alone(late_ns):
    # Both terminals stay below VRECT with the other terminal low, so the
    # PMOS pair reads reverse for most of every cycle and sets reverse_ns.
    columns = table()
    cycle_time = columns["time"] % PERIOD
    drain_a, gate_a = late_turn_off(cycle_time, 20e-9, 10, late_ns[0])
    drain_b, gate_b = late_turn_off(cycle_time, 20e-9, 10, late_ns[1])
    found = rect.figures(columns | {"ac1": drain_a, "gate_a": gate_a, "ac2": drain_b, "gate_b": gate_b},
                         3.0, 16, THRESHOLDS)
    # The table's 0.18 ns grid sets the tolerance, well inside the 0.6 ns
    # between the two switches.
    margin_ns = rectifier.REVERSE_MARGIN / 16e6 * 1e9
    assert found["reverse_nmos_ns"] == pytest.approx(1.2 - margin_ns, abs=0.2)
    assert found["reverse_ns"] > 10 * found["reverse_nmos_ns"]


def test_pulse_count_with_a_double_pulse():
    time = np.linspace(0, PERIOD, 20001)
    gate = 2.6 * (((time > 10e-9) & (time < 14e-9)) | ((time > 20e-9) & (time < 30e-9)))
    assert rectifier.pulse_count(time, gate, 0, PERIOD, 1.56, 1.04) == 2
    assert rectifier.pulse_count(time, gate, 15e-9, PERIOD, 1.56, 1.04) == 1


def test_runt_that_half_opens_the_switch_is_a_pulse(tmp_path, capsys):
    columns = table()
    time = columns["time"]
    gate = np.zeros_like(time)
    for start in (np.arange(20) + 0.6) * PERIOD:
        gate[(time > start) & (time < start + 10e-9)] = 2.55
        gate[(time > start + 30e-9) & (time < start + 31e-9)] = 0.35 * 2.55
    found = rect.figures(columns | {"gate_a": gate, "gate_b": np.roll(gate, 200)}, 3.0, 16, THRESHOLDS)
    assert found["gate_pulses_per_cycle"] == [2, 2]


def test_pulse_held_high_through_the_cycle_is_not_counted():
    time = np.linspace(0, PERIOD, 2001)
    assert rectifier.pulse_count(time, np.full_like(time, 2.6), 0, PERIOD, 1.56, 1.04) == 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_case_in_either_order(order):
    values = {"a": [0.2, 1.3, 0.5], "b": [0.9, 0.1, 1.1]}
    found = rectifier.worst_case({switch: values[switch] for switch in order})
    assert (found.value, found.switch, found.cycle) == (1.3, "a", 1)
    least = rectifier.worst_case({switch: values[switch] for switch in order}, larger_is_worse=False)
    assert (least.value, least.switch, least.cycle) == (0.1, "b", 1)


def test_worst_case_of_nothing_is_refused():
    with pytest.raises(MeasurementError):
        rectifier.worst_case({"a": []})


# ---------------------------------------------------------------------------
# Files and the bench's figures
# ---------------------------------------------------------------------------

def test_rect_figures_from_a_file(tmp_path, capsys):
    columns = table()
    time = columns["time"]
    gate = np.zeros_like(time)
    for start in (np.arange(20) + 0.6) * PERIOD:
        gate[(time > start) & (time < start + 10e-9)] = 2.55
    path = tmp_path / "rect.txt"
    write_table(path, columns | {"gate_a": gate, "gate_b": np.roll(gate, 200)})
    assert rect.main([str(path), "--vpk", "3.0", "--thresholds", write_thresholds(tmp_path / "vth.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["pce_pct"]) == pytest.approx(100 * 2.55 ** 2 / 1000 / 12e-3, rel=1e-3)
    assert float(printed["vcr"]) == pytest.approx(0.85, rel=1e-3)
    assert float(printed["control_power_mw"]) == pytest.approx(2.55 * 0.2, rel=1e-6)
    assert float(printed["vdd_current_ua"]) == pytest.approx(4.0, rel=1e-4)
    assert float(printed["gate_pulses_per_cycle"]) == 1
    assert {name: float(printed[name]) for name in CODES} == CODES
    assert (float(printed["codes_min"]), float(printed["codes_max"])) == (2, 6)


# ---------------------------------------------------------------------------
# Codes of each half
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low", list(CODES))
def test_lowest_and_highest_code_in_any_position(low):
    columns = table(**{name: np.full_like(table()["time"], 0 if name == low else 7) for name in CODES})
    found = rect.figures(columns, 3.0, 16, THRESHOLDS)
    assert (found["codes_min"], found["codes_max"]) == (0, 7)
    assert found[low] == 0


def test_code_changing_in_the_window_is_rejected():
    columns = table()
    changed = np.where(columns["time"] > 15 * PERIOD, 4.0, 3.0)
    with pytest.raises(MeasurementError, match="code_on_a changes"):
        rect.figures(columns | {"code_on_a": changed}, 3.0, 16, THRESHOLDS)


def test_code_that_is_no_whole_code_is_rejected():
    columns = table()
    with pytest.raises(MeasurementError, match="code_off_b reads 2.5"):
        rect.figures(columns | {"code_off_b": np.full_like(columns["time"], 2.5)}, 3.0, 16, THRESHOLDS)


# ---------------------------------------------------------------------------
# Load and logic supply
# ---------------------------------------------------------------------------

def loaded(columns, load, ipk=8e-3):
    """The table at another load, with the input current scaled to ipk."""
    return columns | {"iin": ipk / 8e-3 * columns["iin"], "iload": columns["vout"] / load}


def test_other_load_known_answer():
    found = rect.figures(loaded(table(), 500, ipk=20e-3), 3.0, 16, THRESHOLDS, load=500)
    assert found["pout_mw"] == pytest.approx(2.55 ** 2 / 500 * 1e3, rel=1e-9)
    assert found["pce_pct"] == pytest.approx(100 * 2.55 ** 2 / 500 / 30e-3, rel=1e-3)


def test_load_other_than_the_run_is_rejected():
    with pytest.raises(MeasurementError, match="load is 1000 Ohm, not the 2000 Ohm"):
        rect.figures(table(), 3.0, 16, THRESHOLDS, load=2000)
    with pytest.raises(MeasurementError, match="load is 500 Ohm, not the 1000 Ohm"):
        rect.figures(loaded(table(), 500, ipk=20e-3), 3.0, 16, THRESHOLDS)


def test_load_option_reaches_the_output_power(tmp_path, capsys):
    path = tmp_path / "rect.txt"
    write_table(path, loaded(table(), 2000))
    thresholds = write_thresholds(tmp_path / "vth.txt")
    assert rect.main([str(path), "--vpk", "3.0", "--thresholds", thresholds, "--load", "2000"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["pout_mw"]) == pytest.approx(2.55 ** 2 / 2000 * 1e3, rel=1e-5)
    assert rect.main([str(path), "--vpk", "3.0", "--thresholds", thresholds]) == 1


def test_reversed_load_probe_is_refused():
    columns = table()
    with pytest.raises(MeasurementError, match="load current .* reversed"):
        rect.figures(columns | {"iload": -columns["iload"]}, 3.0, 16, THRESHOLDS)


def test_vdd_current_known_answer():
    found = rect.figures(table(), 3.0, 16, THRESHOLDS)
    assert found["vdd_current_ua"] == pytest.approx(4.0, rel=1e-4)
    assert found["vdd_power_uw"] == pytest.approx(1.8 * 4.0 + 0.5 * 0.01 * 4.0, rel=1e-4)


def test_doubled_vdd_current_doubles_the_figures():
    time = table()["time"]
    once = rect.figures(table(), 3.0, 16, THRESHOLDS)
    twice = rect.figures(table(**logic_supply(time, mean=8e-6)), 3.0, 16, THRESHOLDS)
    assert twice["vdd_current_ua"] == pytest.approx(2 * once["vdd_current_ua"], rel=1e-9)
    assert twice["vdd_power_uw"] == pytest.approx(2 * once["vdd_power_uw"], rel=1e-9)


def test_reversed_vdd_probe_is_refused():
    columns = table()
    with pytest.raises(MeasurementError, match="supply current .* reversed"):
        rect.figures(columns | {"ivdd": -columns["ivdd"]}, 3.0, 16, THRESHOLDS)


def test_run_on_the_model_leaves_the_logic_supply_out():
    columns = table()
    columns["ivdd"] = np.zeros_like(columns["time"])
    assert rect.figures(columns, 3.0, 16, THRESHOLDS)["vdd_current_ua"] == 0
    found = rect.figures(columns, 3.0, 16, THRESHOLDS, logic_supply=False)
    assert "vdd_current_ua" not in found and "vdd_power_uw" not in found


@pytest.mark.parametrize("column", ["ivdd", "vdd", "iload", "code_on_b"])
def test_missing_supply_or_load_column_fails(tmp_path, column):
    columns = table()
    del columns[column]
    write_table(tmp_path / "rect.txt", columns)
    with pytest.raises(MeasurementError, match=f"no column {column}$"):
        waveform.read(tmp_path / "rect.txt", rect.COLUMNS)


def test_level_outside_one_percent_is_rejected():
    columns = table()
    with pytest.raises(MeasurementError, match="rejected"):
        rect.figures(columns | {"vin": 1.02 * columns["vin"]}, 3.0, 16, THRESHOLDS)


def test_missing_file_fails(tmp_path):
    assert rect.main([str(tmp_path / "absent.txt"), "--vpk", "3.0", "--thresholds", write_thresholds(tmp_path / "vth.txt")]) == 1


def test_missing_threshold_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vth_p"):
        rect.read_thresholds(write_thresholds(tmp_path / "vth.txt", "vth_n = 0.72\n"))


def test_garbled_threshold_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unreadable"):
        rect.read_thresholds(write_thresholds(tmp_path / "vth.txt", "vth_n = 0.72\nvth_p = -0.9x5\n"))


def test_missing_column_fails(tmp_path):
    columns = table()
    del columns["iin"]
    write_table(tmp_path / "rect.txt", columns)
    with pytest.raises(MeasurementError, match="no column iin"):
        waveform.read(tmp_path / "rect.txt", rect.COLUMNS)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "rect.txt"
    write_table(path, table())
    lines = path.read_text().split("\n")
    lines[500] = lines[500][:30] + "#garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match=":501:"):
        waveform.read(path, rect.COLUMNS)


def test_file_cut_mid_row_fails(tmp_path):
    path = tmp_path / "rect.txt"
    write_table(path, table())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError, match="finite numbers"):
        waveform.read(path, rect.COLUMNS)


def test_input_admittance_of_a_parallel_rc():
    time, vin, _, _ = sine_run()
    current = vin / 500 + 6e-12 * 3.0 * OMEGA * np.cos(OMEGA * time + 0.3)
    edges = rectifier.cycle_edges(time, vin, 16)
    resistance, capacitance = rectifier.input_admittance(time, vin, current, edges[0], edges[-1])
    assert resistance == pytest.approx(500, rel=1e-3)
    assert capacitance == pytest.approx(6e-12, rel=1e-3)
