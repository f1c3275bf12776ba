# ============================================================================
# calmodel.py  rect_cal against the fitted model at the corner
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, calibration, rectifier, report, spice_run, waveform
from .model import fitted

CAL_DECK = spice_run.ROOT / "benches" / "cal_model.sp"
COLUMNS = ["time", "ac1", "ac2", "vout", "clock_a", "clock_b", "sign_a", "sign_b", "cal_busy", "pd",
           "on0", "on1", "on2", "off0", "off1", "off2", "switch_a", "switch_b"]

# The wait of 32 cycles and at most 59 for the search end by 6.8 us; the
# run goes on to 8 us so that a search longer than the logic's own bound is
# still seen to end.
SEARCH_TSTOP = "8u"


def run_case(corner, name, overrides, card=None):
    """One run of the calibration deck on the model; its waveform table."""
    card = card or corner.folder / "card.spice"
    _, table = spice_run.run_deck(CAL_DECK, corner, name, overrides, "cal_model.txt", (f".include {card}",))
    return waveform.read(table, COLUMNS)


def code_words(columns, vdd):
    """Turn-on and turn-off codes at each sample, from the code pins."""
    bit = {name: (columns[name] > 0.5 * vdd).astype(int) for name in COLUMNS if name[:-1] in ("on", "off")}
    code_on = bit["on0"] + 2 * bit["on1"] + 4 * bit["on2"]
    code_off = bit["off0"] + 2 * bit["off1"] + 4 * bit["off2"]
    return code_on, code_off


def codes_at(columns, vdd, instant):
    """Turn-on and turn-off codes at an instant of the run."""
    index = np.searchsorted(columns["time"], instant)
    if index >= len(columns["time"]):
        raise MeasurementError(f"no sample at {instant * 1e6:.3f} us, past the end of the run")
    code_on, code_off = code_words(columns, vdd)
    return int(code_on[index]), int(code_off[index])


def rising_edges(time, clock, vdd):
    """Instants at which a logic clock rises through half the supply."""
    return rectifier.rising_crossings(time, clock, 0.5 * vdd)


def trajectory(columns, vdd, start):
    """Rows (cycle, time, code_on, code_off, busy) at each change of the codes or of CAL_BUSY."""
    code_on, code_off = code_words(columns, vdd)
    busy = (columns["cal_busy"] > 0.5 * vdd).astype(int)
    state = np.stack([code_on, code_off, busy], axis=1)
    changes = np.concatenate([[0], np.nonzero(np.any(np.diff(state, axis=0) != 0, axis=1))[0] + 1])
    time = columns["time"]
    return [((time[index] - start) * rectifier.FREQUENCY, time[index], *state[index]) for index in changes]


def write_trajectory(rows, path):
    with open(path, "w") as table:
        table.write("# calmodel code trajectory: cycles from the first gate edge, time, codes, CAL_BUSY\n")
        table.write("cycle time_s code_on code_off cal_busy\n")
        for cycle, instant, code_on, code_off, busy in rows:
            table.write(f"{cycle:.3f} {instant:.6e} {code_on} {code_off} {busy}\n")


def search_cycles(columns, vdd):
    """Whole gate cycles from the first gate edge to the end of the search,
    counted as the rising edges of GATE_A after it; also that edge and end."""
    time = columns["time"]
    start = calibration.first_edge(time, [columns["clock_a"], columns["clock_b"]])
    end = calibration.search_end(time, columns["cal_busy"])
    edges = rising_edges(time, columns["clock_a"], vdd)
    counted = (edges > start + 0.25 / rectifier.FREQUENCY) & (edges <= end)
    return int(np.count_nonzero(counted)), start, end


def bench(corner):
    fitted(corner)
    vdd = corner.params["vdd"]
    columns = run_case(corner, "calmodel", {"tstop": SEARCH_TSTOP})
    cycles, start, end = search_cycles(columns, vdd)
    if columns["time"][-1] - end < 100e-9:
        raise MeasurementError("the run ends within 100 ns of the search end, so the codes are not settled")
    code_on, code_off = codes_at(columns, vdd, end + 50e-9)
    write_trajectory(trajectory(columns, vdd, start), corner.folder / "calmodel_codes.txt")
    return {
        "cycles": cycles,
        "search_time_us": (end - start) * 1e6,
        "code_on": code_on,
        "code_off": code_off,
    }


def main(argv=None):
    argparse.ArgumentParser(description="calmodel bench: rect_cal on the model fitted at the corner").parse_args(argv)
    return report.run(lambda: bench(spice_run.Corner.from_environment()))


if __name__ == "__main__":
    sys.exit(main())
