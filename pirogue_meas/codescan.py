# ============================================================================
# codescan.py  switching edges against the trim codes
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, rectifier, report, waveform

COLUMNS = ["time", "ac_a", "ac_b", "gate_a", "gate_b", "iswitch_a", "iswitch_b"]
CODES = 8


def falling_crossings(time, signal, level):
    return rectifier.rising_crossings(time, -signal, -level)


def edges(time, columns, switch, start, stop, threshold):
    """(drain voltage at turn-on, current at turn-off, pulses, turn-off instant)
    for each cycle of one switch.

    A cycle runs from one rise of the switch's drain through half its swing
    to the next. The turn-on is the first gate rise in it, the turn-off the
    last gate fall. Forward current left at the turn-off means an early
    switch, reverse (negative) current a late one. The turn-off instant is
    taken from the drain's fall through half its swing in the same cycle,
    which the coil sets and the codes hardly move.
    """
    gate, current, drain = columns[f"gate_{switch}"], columns[f"iswitch_{switch}"], columns[f"ac_{switch}"]
    middle = 0.5 * (np.max(drain) + np.min(drain))
    bounds = rectifier.rising_crossings(time, drain, middle)
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    drops = falling_crossings(time, drain, middle)
    rises = rectifier.rising_crossings(time, gate, threshold)
    falls = falling_crossings(time, gate, threshold)
    found = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        up = rises[(rises > begin) & (rises < end)]
        down = falls[(falls > begin) & (falls < end)]
        if not len(up) or not len(down) or down[-1] < up[0]:
            raise MeasurementError(f"switch {switch}: no whole gate pulse in the cycle at {begin * 1e9:.1f} ns")
        reference = drops[(drops > begin) & (drops < up[0])]
        if not len(reference):
            raise MeasurementError(f"switch {switch}: the drain does not fall before the turn-on at {up[0] * 1e9:.1f} ns")
        found.append((float(np.interp(up[0], time, drain)), channel_current(time, gate, current, up[0], down[-1]),
                      len(up), float(down[-1] - reference[-1])))
    return found


def channel_current(time, gate, current, rise, fall):
    """Switch current at the turn-off, without the gate charge.

    While the gate falls its charge flows out through the source and reads
    as several milliamperes of forward current, so the channel current is
    fitted over the nanosecond before the gate leaves its plateau and
    extended to the threshold crossing.
    """
    pulse = (time > rise) & (time < fall)
    plateau = np.median(gate[pulse])
    high = pulse & (gate >= 0.98 * plateau)
    if not np.any(high):
        raise MeasurementError(f"the gate pulse at {rise * 1e9:.1f} ns has no plateau")
    leave = time[high][-1]
    fit = (time > leave - 1e-9) & (time <= leave)
    if np.count_nonzero(fit) < 3:
        return float(np.interp(leave, time, current))
    slope, offset = np.polyfit(time[fit] - leave, current[fit], 1)
    return float(offset + slope * (fall - leave))


def centre(codes, values):
    """Code at which values cross zero: interpolated between neighbours, or
    extrapolated from a straight-line fit over every code where they do not
    cross, and then held within one code of the range."""
    values = np.asarray(values, dtype=float)
    signs = np.sign(values)
    for index in range(len(values) - 1):
        if signs[index] == 0:
            return float(codes[index])
        if signs[index] != signs[index + 1]:
            share = values[index] / (values[index] - values[index + 1])
            return float(codes[index] + share)
    slope, offset = np.polyfit(codes, values, 1)
    if slope == 0:
        raise MeasurementError("the edge does not move with the code")
    return float(np.clip(-offset / slope, -1, CODES))


def figures(columns, t_scan, cycles_per_code, skip, threshold, sweep):
    time = columns["time"]
    period = 1 / rectifier.FREQUENCY
    span = cycles_per_code * period
    if time[0] > t_scan or time[-1] < t_scan + CODES * span:
        raise MeasurementError("the waveform does not cover the whole scan")

    drains, errors, pulses, turn_offs = [], [], [], []
    for code in range(CODES):
        start, stop = t_scan + code * span + skip * period, t_scan + (code + 1) * span
        found = [one for switch in ("a", "b") for one in edges(time, columns, switch, start, stop, threshold)]
        if len(found) < 2 * (cycles_per_code - skip - 1):
            raise MeasurementError(f"code {code}: {len(found)} whole cycles where {2 * (cycles_per_code - skip - 1)} were due")
        drains.append(np.mean([one[0] for one in found]))
        errors.append(np.mean([one[1] for one in found]))
        pulses.append(max(one[2] for one in found))
        turn_offs.append(np.mean([one[3] for one in found]))

    codes = np.arange(CODES)
    if sweep == "on":
        results = {"on_centre_code": centre(codes, drains)} | {f"on_drain_mv_{code}": drains[code] * 1e3 for code in codes}
    else:
        # a higher off code opens the switch earlier, so each step is positive
        steps = -np.diff(turn_offs)
        results = ({"off_centre_code": centre(codes, errors)}
                   | {f"off_current_ma_{code}": errors[code] * 1e3 for code in codes}
                   | {f"off_turn_off_ns_{code}": turn_offs[code] * 1e9 for code in codes}
                   | {"off_step_min_ns": steps.min() * 1e9, "off_step_max_ns": steps.max() * 1e9,
                      "off_monotonic": float(np.all(steps > 0))})
    return results | {"most_pulses": max(pulses)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the codescan bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--t-scan", type=float, required=True, help="instant code 0 starts, s")
    parser.add_argument("--cycles-per-code", type=int, default=5)
    parser.add_argument("--skip", type=int, default=2, help="cycles left to settle after each step")
    parser.add_argument("--threshold", type=float, default=0.8, help="gate level at which the channel forms, V")
    parser.add_argument("--sweep", type=float, choices=[0, 1], required=True, help="the code that steps: 0 on, 1 off")
    args = parser.parse_args(argv)
    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.t_scan, args.cycles_per_code, args.skip, args.threshold, "off" if args.sweep else "on"))

if __name__ == "__main__":
    sys.exit(main())
