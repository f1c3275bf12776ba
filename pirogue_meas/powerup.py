# ============================================================================
# powerup.py  switching and shifter states before the logic supply
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, rectifier, report, waveform

COLUMNS = ["time", "vin", "vout", "logic", "gate_a", "gate_b", "pd_h", "on0", "on1", "on2", "off0", "off1", "off2"]
CYCLES = 8


def code(columns, bits, index, vctl):
    return sum(int(columns[bit][index] > vctl / 2) << weight for weight, bit in enumerate(bits))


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
        "code_on_absent": code(columns, ("on0", "on1", "on2"), absent, vout),
        "code_off_absent": code(columns, ("off0", "off1", "off2"), absent, vout),
        "code_on_final": code(columns, ("on0", "on1", "on2"), last, columns["vout"][last]),
        "code_off_final": code(columns, ("off0", "off1", "off2"), last, columns["vout"][last]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the powerup bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--t-vdd", type=float, required=True, help="instant the logic supply starts to rise, s")
    args = parser.parse_args(argv)
    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.t_vdd))

if __name__ == "__main__":
    sys.exit(main())
