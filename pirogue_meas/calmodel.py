# ============================================================================
# calmodel.py  rect_cal against the fitted model at the corner
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, calibration, rectifier, report, spice_run, waveform
from .model import fitted

CAL_DECK = spice_run.ROOT / "benches" / "cal_model.sp"
CODES = ["code_on_a", "code_off_a", "code_on_b", "code_off_b"]
PINS = {code: [f"{code[5:]}{bit}" for bit in range(3)] for code in CODES}
COLUMNS = (["time", "ac1", "ac2", "vout", "clock_a", "clock_b", "sign_a", "sign_b", "cal_busy", "pd"]
           + [pin for pins in PINS.values() for pin in pins] + ["switch_a", "switch_b"])

# The wait and the search end 68 cycles (5.0 us) after the first gate edge;
# the run goes on to 8 us so that a search longer than the logic's own
# bound is still seen to end.
SEARCH_TSTOP = "8u"


def run_case(corner, name, overrides, card=None):
    """One run of the calibration deck on the model; its waveform table."""
    card = card or corner.folder / "card.spice"
    _, table = spice_run.run_deck(CAL_DECK, corner, name, overrides, "cal_model.txt", (f".include {card}",))
    return waveform.read(table, COLUMNS)


def code_words(columns, vdd):
    """Each half's turn-on and turn-off codes at each sample, from the code pins."""
    return {code: sum((columns[pin] > 0.5 * vdd).astype(int) << bit for bit, pin in enumerate(pins))
            for code, pins in PINS.items()}


def codes_at(columns, vdd, instant):
    """Each half's codes at an instant of the run."""
    index = np.searchsorted(columns["time"], instant)
    if index >= len(columns["time"]):
        raise MeasurementError(f"no sample at {instant * 1e6:.3f} us, past the end of the run")
    return {code: int(word[index]) for code, word in code_words(columns, vdd).items()}


def rising_edges(time, clock, vdd):
    """Instants at which a logic clock rises through half the supply."""
    return rectifier.rising_crossings(time, clock, 0.5 * vdd)


def trajectory(columns, vdd, start):
    """Rows (cycle, time, each half's codes, busy) at each change of a code or of CAL_BUSY."""
    words = code_words(columns, vdd)
    busy = (columns["cal_busy"] > 0.5 * vdd).astype(int)
    state = np.stack([words[code] for code in CODES] + [busy], axis=1)
    changes = np.concatenate([[0], np.nonzero(np.any(np.diff(state, axis=0) != 0, axis=1))[0] + 1])
    time = columns["time"]
    return [((time[index] - start) * rectifier.FREQUENCY, time[index], *state[index]) for index in changes]


def write_trajectory(rows, path):
    with open(path, "w") as table:
        table.write("# calmodel code trajectory: cycles from the first gate edge, time, codes, CAL_BUSY\n")
        table.write(" ".join(["cycle", "time_s", *CODES, "cal_busy"]) + "\n")
        for cycle, instant, *state in rows:
            table.write(f"{cycle:.3f} {instant:.6e} " + " ".join(str(value) for value in state) + "\n")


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
    codes = codes_at(columns, vdd, end + 50e-9)
    write_trajectory(trajectory(columns, vdd, start), corner.folder / "calmodel_codes.txt")
    return {
        "cycles": cycles,
        "search_time_us": (end - start) * 1e6,
        **codes,
    }


def main(argv=None):
    argparse.ArgumentParser(description="calmodel bench: rect_cal on the model fitted at the corner").parse_args(argv)
    return report.run(lambda: bench(spice_run.Corner.from_environment()))


if __name__ == "__main__":
    sys.exit(main())
