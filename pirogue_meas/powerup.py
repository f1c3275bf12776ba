# ============================================================================
# powerup.py  switching and shifter states before the logic supply
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, rectifier, report, waveform

CODES = [f"{edge}_{half}" for half in ("a", "b") for edge in ("on", "off")]
COLUMNS = ["time", "vin", "vout", "logic", "gate_a", "gate_b", "pd_h"] + [f"{code}{bit}" for code in CODES
                                                                          for bit in range(3)]
CYCLES = 8


def code(columns, name, index, vctl):
    return sum(int(columns[f"{name}{bit}"][index] > vctl / 2) << bit for bit in range(3))


def both_halves(columns, edge, index, vctl):
    """Lowest and highest of the two halves' codes of one edge."""
    codes = [code(columns, f"{edge}_{half}", index, vctl) for half in ("a", "b")]
    return [min(codes), max(codes)]


def figures(columns, t_vdd):
    time = columns["time"]
    if time[-1] < t_vdd + 1.5e-6:
        raise MeasurementError("the waveform ends too soon after the logic supply rises")
    if np.max(columns["logic"][time < t_vdd]) > 0.1:
        raise MeasurementError("the logic supply is present before it should rise")
    crossings = rectifier.rising_crossings(time, columns["vin"])
    edges = crossings[crossings < t_vdd][-(CYCLES + 1):]
    if len(edges) < CYCLES + 1:
        raise MeasurementError("too few cycles before the logic supply rises")

    vout = rectifier.average(time, columns["vout"], edges[0], edges[-1])
    counts = [rectifier.pulse_count(time, columns[gate], start, stop, rectifier.PULSE_HIGH * vout, rectifier.PULSE_LOW * vout)
              for gate in ("gate_a", "gate_b") for start, stop in zip(edges[:-1], edges[1:])]
    absent = np.searchsorted(time, edges[-1])
    last = len(time) - 1
    return {
        "pulses_before_vdd": [min(counts), max(counts)],
        "vrect_before_vdd": vout,
        "pd_absent": int(columns["pd_h"][absent] > vout / 2),
        "code_on_absent": both_halves(columns, "on", absent, vout),
        "code_off_absent": both_halves(columns, "off", absent, vout),
        "code_on_final": both_halves(columns, "on", last, columns["vout"][last]),
        "code_off_final": both_halves(columns, "off", last, columns["vout"][last]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the powerup bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--t-vdd", type=float, required=True, help="instant the logic supply starts to rise, s")
    args = parser.parse_args(argv)
    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.t_vdd))

if __name__ == "__main__":
    sys.exit(main())
