# ============================================================================
# wake.py  wake-up time and bias settling from the wake bench
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, calibration, rectifier, report, waveform

COLUMNS = ["time", "vin", "iin", "vout", "ibias", "cal_busy"]
SETTLED_CYCLES = 8
PCE_BAND = 2.0
BIAS_BAND = 0.05


def cycle_efficiency(time, columns, edges):
    """PCE of each whole cycle, in percent."""
    values = []
    for start, stop in zip(edges[:-1], edges[1:]):
        pin = rectifier.input_power(time, columns["vin"], columns["iin"], start, stop)
        values.append(100 * rectifier.output_power(time, columns["vout"], start, stop) / pin)
    return np.array(values)


def cycle_means(time, signal, edges):
    return np.array([rectifier.average(time, signal, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


def settle_cycles(values, final, band):
    """Index of the first cycle from which every later one lies within band of final."""
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if not len(outside):
        return 0
    if outside[-1] >= len(values) - SETTLED_CYCLES:
        raise MeasurementError("the signal is not settled over the last cycles of the run")
    return outside[-1] + 1


def figures(columns, t_pd, t_release):
    time = columns["time"]
    if time[0] > t_pd - (SETTLED_CYCLES + 1) / rectifier.FREQUENCY or time[-1] < t_release + 2e-6:
        raise MeasurementError("the waveform does not span the settled cycles and 2 us after release")
    crossings = rectifier.rising_crossings(time, columns["vin"])

    # Settled efficiency before power-down
    before = crossings[crossings < t_pd][-(SETTLED_CYCLES + 1):]
    if len(before) < SETTLED_CYCLES + 1:
        raise MeasurementError("too few cycles before power-down")
    calibration.check_after_search(time, columns["cal_busy"], before[0], "settled cycles")
    settled = float(np.mean(cycle_efficiency(time, columns, before)))

    # Recovery after release, cycle by cycle
    after = crossings[crossings >= t_release]
    if len(after) < 2 * SETTLED_CYCLES:
        raise MeasurementError("too few cycles after release")
    recovery = cycle_efficiency(time, columns, after)
    try:
        first = settle_cycles(recovery, settled, PCE_BAND)
    except MeasurementError:
        raise MeasurementError(f"efficiency is not back within {PCE_BAND:g} points of {settled:.1f}% by the end of the run") from None
    wake = after[first] - t_release

    # Bias current cycle by cycle, against its mean over the last cycles
    bias = cycle_means(time, columns["ibias"], after)
    final = float(np.mean(bias[-SETTLED_CYCLES:]))
    if final <= 0:
        raise MeasurementError("no bias current at the end of the run")
    bias = after[settle_cycles(bias, final, BIAS_BAND * final)] - t_release

    return {"wake_us": wake * 1e6, "bias_settle_ns": bias * 1e9, "settled_pce_pct": settled,
            "bias_current_ua": final * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the wake bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--t-pd", type=float, required=True, help="instant power-down is asserted, s")
    parser.add_argument("--t-release", type=float, required=True, help="instant power-down is released, s")
    args = parser.parse_args(argv)
    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.t_pd, args.t_release))

if __name__ == "__main__":
    sys.exit(main())
