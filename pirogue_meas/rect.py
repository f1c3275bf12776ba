# ============================================================================
# rect.py  figures of the rect bench from its waveform table
# ============================================================================

import argparse
import sys

from . import MeasurementError, calibration, rectifier, report, waveform

COLUMNS = ["time", "vin", "iin", "vout", "vctl", "ictl", "gate_a", "gate_b", "iswitch_a", "iswitch_b", "cal_busy",
           "clock_a", "clock_b"]
LEVEL_TOLERANCE = 0.01


def figures(columns, vpk, cycles):
    time = columns["time"]
    edges = rectifier.cycle_edges(time, columns["vin"], cycles)
    start, stop = edges[0], edges[-1]

    # Level loop check
    peak = rectifier.input_peak(time, columns["vin"], edges)
    if abs(peak - vpk) > LEVEL_TOLERANCE * vpk:
        raise MeasurementError(f"input peak {peak:.3f} V is not within 1% of {vpk:g} V, so the run is rejected")

    # Search ended and output settled
    search_end, drift = calibration.check_window(time, columns["cal_busy"], columns["vout"], edges)
    first_edge = calibration.first_edge(time, (columns["clock_a"], columns["clock_b"]))

    # Conversion
    pce, pin, pout = rectifier.efficiency(time, columns["vin"], columns["iin"], columns["vout"], edges)
    vout = rectifier.average(time, columns["vout"], start, stop)
    control = rectifier.average(time, columns["vctl"] * columns["ictl"], start, stop)
    resistance, capacitance = rectifier.input_admittance(time, columns["vin"], columns["iin"], start, stop)

    # Switching, per switch and cycle
    vctl = rectifier.average(time, columns["vctl"], start, stop)
    reverse, pulses = {}, {}
    for switch in ("a", "b"):
        bounds = list(zip(edges[:-1], edges[1:]))
        reverse[switch] = [rectifier.reverse_time(time, columns[f"iswitch_{switch}"], columns[f"gate_{switch}"], *cycle,
                                                  rectifier.PULSE_HIGH * vctl) for cycle in bounds]
        pulses[switch] = [rectifier.pulse_count(time, columns[f"gate_{switch}"], *cycle, rectifier.PULSE_HIGH * vctl, rectifier.PULSE_LOW * vctl) for cycle in bounds]
    worst_reverse = rectifier.worst_case(reverse)

    return {
        "pce_pct": pce,
        "vcr": vout / peak,
        "reverse_ns": worst_reverse.value * 1e9,
        "control_power_mw": control * 1e3,
        "pout_mw": pout * 1e3,
        "pin_mw": pin * 1e3,
        "vout_v": vout,
        "vin_peak": peak,
        "input_resistance_ohm": resistance,
        "input_capacitance_pf": capacitance * 1e12,
        "gate_pulses_per_cycle": [rectifier.worst_case(pulses, False).value, rectifier.worst_case(pulses).value],
        "cal_end_cycle": (search_end - first_edge) * rectifier.FREQUENCY,
        "vout_drift_pct": drift * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the rect bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--vpk", type=float, required=True, help="input peak the level loop holds, V")
    parser.add_argument("--cycles", type=int, default=8, help="whole cycles measured at the end of the run, after the search")
    args = parser.parse_args(argv)
    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.vpk, args.cycles))

if __name__ == "__main__":
    sys.exit(main())
