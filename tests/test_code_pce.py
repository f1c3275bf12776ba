# ============================================================================
# test_code_pce.py  tests of the PCE-against-code table
# ============================================================================

import pytest

from pirogue_meas import MeasurementError, code_pce


def test_best_one_code_away_passes():
    table = {2: (84.0, None), 3: (84.3, None), 4: (84.5, None), 5: (84.4, None)}
    assert code_pce.verdict(3, table) == (4, True)


def test_best_two_codes_away_fails():
    table = {1: (83.0, None), 2: (83.5, None), 3: (84.0, None), 4: (84.2, None), 5: (84.6, None)}
    assert code_pce.verdict(3, table) == (5, False)


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_best_in_either_order(order):
    low, high = order
    table = {low: (84.9, None), 3: (84.0, None), high: (83.0, None)}
    assert code_pce.verdict(3, table) == (low, False)


def test_failed_runs_are_not_the_best():
    table = {2: (None, "no figures"), 3: (84.0, None), 4: (83.9, None)}
    assert code_pce.verdict(3, table) == (3, True)


def test_sweep_with_no_reading_fails():
    with pytest.raises(MeasurementError):
        code_pce.verdict(3, {3: (None, "ngspice failed")})


def test_table_keeps_a_failed_run():
    found = {"code_on_a": 1, "code_off_a": 3, "code_on_b": 2, "code_off_b": 3}
    tables = {name: {found[name]: (84.0, None), found[name] + 1: (None, "VRECT drifts")} for name in found}
    text = code_pce.report(["tt"], {"tt": (found, 84.0, tables)}, "make pce-codes")
    assert "failed: VRECT drifts" in text
    assert "on A 1, off A 3, on B 2 and off B 3" in text
