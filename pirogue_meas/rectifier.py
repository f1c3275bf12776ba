# ============================================================================
# rectifier.py  power, efficiency and switching figures of a rectifier
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError

FREQUENCY = 13.56e6
LOAD_OHM  = 1000.0

# A gate excursion counts as a pulse once it passes 0.3 of the control
# supply, about the switch's threshold, so a runt that half opens the switch
# is counted too.
PULSE_HIGH = 0.3
PULSE_LOW  = 0.15

# A reversed drain-source voltage counts once it passes 2 mV, 0.2 to 0.3 mA
# through the on-resistance of either switch at full drive.
REVERSE_MARGIN = 2e-3


@dataclass
class Worst:
    value: float
    switch: str
    cycle: int


# ---------------------------------------------------------------------------
# Cycles
# ---------------------------------------------------------------------------

def rising_crossings(time, signal, level=0.0):
    """Interpolated instants at which signal rises through level."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_edges(time, vin, cycles, period=1 / FREQUENCY):
    """Bounds of the last whole input cycles, from rising zero crossings."""
    crossings = rising_crossings(time, vin)
    crossings = crossings[crossings <= time[-1]]
    if len(crossings) < cycles + 1:
        raise MeasurementError(f"the waveform holds {max(len(crossings) - 1, 0)} whole cycles, not {cycles}")
    edges = crossings[-(cycles + 1):]
    lengths = np.diff(edges)
    if np.any(np.abs(lengths - period) > 0.02 * period):
        raise MeasurementError(f"cycles of {lengths.min() * 1e9:.2f} to {lengths.max() * 1e9:.2f} ns, not {period * 1e9:.2f} ns")
    if time[-1] - edges[-1] > 1.5 * period:
        raise MeasurementError("the last whole cycle ends well before the waveform does")
    return edges


def window(time, signal, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return times, values


def average(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    return trapezoid(values, times) / (stop - start)


# ---------------------------------------------------------------------------
# Power and conversion
# ---------------------------------------------------------------------------

def input_power(time, vin, iin, start, stop):
    """(1/NT) integral of v times i over whole cycles; i flows into the rectifier."""
    power = average(time, vin * iin, start, stop)
    if power <= 0:
        raise MeasurementError(f"input power {power * 1e3:.3g} mW is not positive: the current probe is reversed")
    return power


def output_power(time, vout, start, stop, load=LOAD_OHM):
    return average(time, vout, start, stop) ** 2 / load


def input_peak(time, vin, edges):
    """Mean over cycles of each cycle's largest differential input."""
    peaks = [np.max(np.abs(window(time, vin, start, stop)[1])) for start, stop in zip(edges[:-1], edges[1:])]
    return float(np.mean(peaks))


def load_resistance(time, vout, iload, start, stop):
    """Mean output over mean load current; i flows from VRECT to ground."""
    current = average(time, iload, start, stop)
    if current <= 0:
        raise MeasurementError(f"load current {current * 1e3:.3g} mA is not positive: the current probe is reversed")
    return average(time, vout, start, stop) / current


# Between searches the down-shifters sit still and VDD feeds only leakage,
# which can read a few tens of picoamperes either way.
SUPPLY_FLOOR = 1e-9


def supply_current(time, current, start, stop):
    """Mean current drawn from a supply; i flows out of its positive end."""
    mean = average(time, current, start, stop)
    if mean < -SUPPLY_FLOOR:
        raise MeasurementError(f"supply current {mean * 1e6:.3g} uA is negative: the current probe is reversed")
    return mean


def efficiency(time, vin, iin, vout, edges, load=LOAD_OHM):
    start, stop = edges[0], edges[-1]
    pin = input_power(time, vin, iin, start, stop)
    pout = output_power(time, vout, start, stop, load)
    if pout > pin:
        raise MeasurementError(f"output power {pout * 1e3:.3g} mW exceeds input power {pin * 1e3:.3g} mW")
    return 100 * pout / pin, pin, pout


# ---------------------------------------------------------------------------
# Switching
# ---------------------------------------------------------------------------

def positive_share(values):
    """(start, end) fractions of each segment over which a piecewise-linear
    signal lies above zero; an empty segment has start above end."""
    before, after = values[:-1], values[1:]
    step = np.where(before != after, before - after, 1.0)
    cross = np.clip(before / step, 0.0, 1.0)
    start = np.where(before > 0, 0.0, np.where(after > 0, cross, 1.0))
    end = np.where(after > 0, 1.0, np.where(before > 0, cross, 0.0))
    return start, end


def reverse_time(time, reverse_voltage, drive, start, stop, threshold, margin=REVERSE_MARGIN):
    """Time in one cycle with a switch's channel on and conducting in reverse.

    The channel is on while drive (gate against source) is above threshold,
    and conducts in reverse while reverse_voltage (the drain-source voltage
    in the reverse sense) is above margin. Both are read from the channel's
    terminals, so the gate's charging current at an edge does not count.
    """
    times, reverse = window(time, reverse_voltage, start, stop)
    drive = window(time, drive, start, stop)[1]
    reverse_from, reverse_to = positive_share(reverse - margin)
    drive_from, drive_to = positive_share(drive - threshold)
    overlap = np.clip(np.minimum(reverse_to, drive_to) - np.maximum(reverse_from, drive_from), 0.0, None)
    return float(np.sum(overlap * np.diff(times)))


def pulse_count(time, gate, start, stop, high, low):
    """Rising gate edges in a cycle, with hysteresis between low and high."""
    times, values = window(time, gate, start, stop)
    armed = values[0] < low
    count = 0
    for value in values[1:]:
        if armed and value > high:
            count += 1
            armed = False
        elif value < low:
            armed = True
    return count


def worst_case(table, larger_is_worse=True):
    """The worst entry of {switch: [value per cycle]}, with where it lies."""
    if not table or not all(len(values) for values in table.values()):
        raise MeasurementError("no values to search")
    pick = max if larger_is_worse else min
    switch, values = pick(table.items(), key=lambda item: pick(item[1]))
    cycle = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return Worst(float(values[cycle]), switch, cycle)


# ---------------------------------------------------------------------------
# Input admittance at the carrier
# ---------------------------------------------------------------------------

def fundamental(time, signal, start, stop, frequency=FREQUENCY):
    times, values = window(time, signal, start, stop)
    return 2 * trapezoid(values * np.exp(-2j * np.pi * frequency * times), times) / (stop - start)


def input_admittance(time, vin, iin, start, stop, frequency=FREQUENCY):
    """(parallel resistance, parallel capacitance) seen at the carrier."""
    admittance = fundamental(time, iin, start, stop, frequency) / fundamental(time, vin, start, stop, frequency)
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)
