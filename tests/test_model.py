# ============================================================================
# test_model.py  known-answer tests of the model fit and logic benches
# ============================================================================

import math

import numpy as np
import pytest

from pirogue_meas import MeasurementError, calmodel, logic_bench, model_fit, waveform

PERIOD = 1 / 13.56e6
VDD = 1.8


# ---------------------------------------------------------------------------
# Model fit
# ---------------------------------------------------------------------------

def test_ladder_segments_known_answer():
    codes = np.arange(8)
    trips = 0.3 + 0.01 * (codes & 1) + 0.02 * ((codes >> 1) & 1) + 0.04 * ((codes >> 2) & 1)
    solution, residual = model_fit.ladder_segments(trips)
    assert solution == pytest.approx([0.3, 0.01, 0.02, 0.04])
    assert residual < 1e-12


def test_ladder_segments_see_swapped_bits():
    codes = np.arange(8)
    swapped = 0.3 + 0.04 * (codes & 1) + 0.02 * ((codes >> 1) & 1) + 0.01 * ((codes >> 2) & 1)
    solution, _ = model_fit.ladder_segments(swapped)
    assert solution[1] == pytest.approx(0.04)
    assert solution[3] == pytest.approx(0.01)


def test_ladder_segments_need_eight_finite_trips():
    with pytest.raises(MeasurementError):
        model_fit.ladder_segments([0.1] * 7)
    with pytest.raises(MeasurementError):
        model_fit.ladder_segments([0.1] * 7 + [math.nan])


def test_channel_exponent_known_answer():
    # conductance as overdrive squared: R falls by four when overdrive doubles
    assert model_fit.channel(1.0, 4.0, 2.6, 1.7, 0.8) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        model_fit.channel(4.0, 1.0, 2.6, 1.7, 0.8)


def test_diode_known_answer():
    thermal = model_fit.BOLTZMANN_OVER_CHARGE * 300.0
    saturation, ideality = 1e-12, 1.5
    drops = [ideality * thermal * math.log(current / saturation) for current in (1e-3, 10e-3)]
    found = model_fit.diode(*drops, 1e-3, 10e-3, 300.0 - 273.15)
    assert found[0] == pytest.approx(saturation, rel=1e-6)
    assert found[1] == pytest.approx(ideality)


def test_crossing_direction():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.sin(2 * np.pi * time / 10e-9)
    assert model_fit.crossing(time, signal, 0.0, False) == pytest.approx(5e-9, abs=2e-11)
    assert model_fit.crossing(time, signal, 0.5, True) == pytest.approx(10e-9 / 12, abs=2e-11)
    with pytest.raises(MeasurementError):
        model_fit.crossing(time, signal, 2.0, True)


# ---------------------------------------------------------------------------
# Calibration runs on the model
# ---------------------------------------------------------------------------

def clock(time, first, duty=0.3):
    """Logic clock rising at first and once a period after it."""
    phase = (time - first) / PERIOD
    return VDD * ((phase >= 0) & (phase - np.floor(phase) < duty))


def run_table(cycles=80, busy_cycles=59.3, first=0.4,
              codes=((0.0, 4, 4, 4, 4), (10.0, 2, 6, 3, 5), (50.0, 1, 3, 0, 7))):
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    columns = {name: np.zeros_like(time) for name in calmodel.COLUMNS}
    columns["time"] = time
    columns["clock_a"] = clock(time, first * PERIOD)
    columns["clock_b"] = clock(time, (first + 0.5) * PERIOD)
    columns["cal_busy"] = VDD * (time < (first + busy_cycles) * PERIOD)
    for start, *codes in codes:
        after = time >= start * PERIOD
        for name, code in zip(calmodel.CODES, codes):
            for bit, pin in enumerate(calmodel.PINS[name]):
                columns[pin][after] = VDD * ((code >> bit) & 1)
    return columns


def test_code_words_weight_each_bit():
    columns = run_table()
    words = calmodel.code_words(columns, VDD)
    assert [int(words[name][0]) for name in calmodel.CODES] == [4, 4, 4, 4]
    assert [int(words[name][-1]) for name in calmodel.CODES] == [1, 3, 0, 7]
    assert calmodel.codes_at(columns, VDD, 20 * PERIOD) == dict(zip(calmodel.CODES, (2, 6, 3, 5)))


def test_search_cycles_known_answer():
    count, start, end = calmodel.search_cycles(run_table(), VDD)
    assert start == pytest.approx(0.4 * PERIOD, abs=PERIOD / 200)
    assert end == pytest.approx(59.7 * PERIOD, abs=PERIOD / 200)
    assert count == 59


def test_search_cycles_need_an_end():
    with pytest.raises(MeasurementError):
        calmodel.search_cycles(run_table(busy_cycles=200), VDD)


def test_trajectory_rows_at_each_change():
    rows = calmodel.trajectory(run_table(), VDD, 0.4 * PERIOD)
    states = [tuple(int(value) for value in row[2:]) for row in rows]
    assert states == [(4, 4, 4, 4, 1), (2, 6, 3, 5, 1), (1, 3, 0, 7, 1), (1, 3, 0, 7, 0)]


def test_run_table_needs_every_column(tmp_path):
    path = tmp_path / "cal_model.txt"
    path.write_text("time ac1\n" + "\n".join(f"{index}e-9 0" for index in range(20)) + "\n")
    with pytest.raises(MeasurementError):
        waveform.read(path, calmodel.COLUMNS)


# ---------------------------------------------------------------------------
# Logic bench readings
# ---------------------------------------------------------------------------

def signed(columns, late_on, late_off):
    """Signs that read late turn-ons and turn-offs at the chosen gate edges.

    The sign is low around a rising edge that is not late and high around a
    falling edge that is not late.
    """
    time = columns["time"]
    result = {}
    for half in ("a", "b"):
        sign = np.full_like(time, 0.0)
        rises = calmodel.rising_edges(time, columns[f"clock_{half}"], VDD)
        falls = logic_bench.falling_edges(time, columns[f"clock_{half}"], VDD)
        for number, edge in enumerate(rises):
            sign[np.abs(time - edge) < 2e-9] = VDD * late_on[half](number)
        for number, edge in enumerate(falls):
            sign[np.abs(time - edge) < 2e-9] = VDD * (not late_off[half](number))
        result[f"sign_{half}"] = sign
    return columns | result


def test_late_counts_read_each_edge():
    columns = signed(run_table(), {"a": lambda n: True, "b": lambda n: n % 2 == 0},
                     {"a": lambda n: False, "b": lambda n: True})
    counts = logic_bench.late_counts(columns, VDD, columns["time"][-1], 14)
    assert counts == {"on_a": 14, "off_a": 0, "on_b": 7, "off_b": 14}


def test_late_counts_need_enough_cycles():
    columns = signed(run_table(cycles=10), {"a": lambda n: True, "b": lambda n: True},
                     {"a": lambda n: True, "b": lambda n: True})
    with pytest.raises(MeasurementError):
        logic_bench.late_counts(columns, VDD, columns["time"][-1], 14)


def test_votes_and_options():
    late, early, marginal = logic_bench.LATE, logic_bench.EARLY, logic_bench.MARGINAL
    assert [logic_bench.vote(count) for count in (14, 0, 1, 13)] == [late, early, marginal, marginal]
    assert logic_bench.options(2, 1, late) == {3}
    assert logic_bench.options(2, 1, early) == {2}
    assert logic_bench.options(2, 1, marginal) == {2, 3}


def test_monotonic_readings():
    assert logic_bench.monotonic([14, 14, 5, 0, 0, 0, 0, 0])
    assert not logic_bench.monotonic([14, 0, 14, 0, 14, 0, 14, 0])
    assert not logic_bench.monotonic([0, 0, 14, 14, 14, 14, 14, 14])


def test_held_sees_a_change():
    columns = run_table()
    assert logic_bench.held(columns, VDD, 60 * PERIOD, 70 * PERIOD, logic_bench.CODE_PINS)
    assert not logic_bench.held(columns, VDD, 5 * PERIOD, 15 * PERIOD, logic_bench.CODE_PINS)


# ---------------------------------------------------------------------------
# Reference search
# ---------------------------------------------------------------------------

def test_neighbour_of_each_found_code():
    assert [logic_bench.neighbour(code) for code in range(8)] == [0, 2, 2, 4, 4, 6, 6, 7]


@pytest.mark.parametrize("on", [True, False])
def test_nearer_in_both_orders(on):
    # 14 late at the lower code and 4 at the upper: the crossing lies above the midpoint
    assert logic_bench.nearer(5, 14, 0, on) == ({5} if on else {6})
    assert logic_bench.nearer(5, 0, 14, on) == ({5} if on else {6})
    assert logic_bench.nearer(3, 14, 14, on) == {4}
    assert logic_bench.nearer(3, 0, 0, on) == {3}
    assert logic_bench.nearer(3, 14, 5, on) == {3, 4}
    assert logic_bench.nearer(3, 5, 14, on) == {3, 4}
    assert logic_bench.nearer(7, 14, 14, on) == {7}


def stand_in(monkeypatch, edges):
    """Runs of a stand-in macro: each code reads late on every cycle below
    its own edge and on none above it."""
    runs = []

    def run_case(corner, name, overrides, card):
        codes = (overrides["code_on"], overrides["code_off"], overrides["code_on_b"], overrides["code_off_b"])
        runs.append(codes)
        return codes

    def late_counts(codes, vdd, stop):
        return {name: 14 * (code < edge) for name, code, edge in zip(logic_bench.READINGS, codes, edges)}

    monkeypatch.setattr(logic_bench, "run_case", run_case)
    monkeypatch.setattr(logic_bench, "late_counts", late_counts)
    return runs


class StandInCorner:
    params = {"vdd": VDD}


@pytest.mark.parametrize("edges, expected", [
    ((5.5, 2.5, 2.5, 6.5), (5, 3, 2, 7)),
    ((2.5, 6.5, 5.5, 2.5), (2, 7, 5, 3)),
    ((8.0, -1.0, -1.0, 8.0), (7, 0, 0, 7)),
    ((0.5, 0.5, 3.5, 3.5), (0, 1, 3, 4)),
])
def test_reference_ends_each_half_on_its_own_code(monkeypatch, edges, expected):
    runs = stand_in(monkeypatch, edges)
    allowed = logic_bench.reference(StandInCorner(), "case", None)
    assert [allowed[name] for name in calmodel.CODES] == [{code} for code in expected]
    assert 0 < len(runs) <= 4


def test_reference_uses_the_scan_for_equal_codes(monkeypatch):
    runs = stand_in(monkeypatch, (4.5, 4.5, 4.5, 4.5))
    scanned = {code: {name: 14 * (code < 4.5) for name in logic_bench.READINGS} for code in range(8)}
    logic_bench.reference(StandInCorner(), "case", None, scanned)
    assert runs == []


def test_kept_bits_allow_the_neighbour_step():
    # bit 2 decided 0 before the power-down; bit 0 leaves 3, the neighbour vote 4
    assert logic_bench.kept(2, 4, 0b100)
    assert logic_bench.kept(2, 3, 0b100)
    assert not logic_bench.kept(2, 5, 0b100)
    assert logic_bench.kept(6, 7, 0b110)
    assert not logic_bench.kept(6, 0, 0b110)
