# ============================================================================
# calibration.py  search end and settling before a measured window
# ============================================================================

import numpy as np

from . import MeasurementError, rectifier

DRIFT_LIMIT = 1e-3


def search_end(time, busy):
    """Instant at which CAL_BUSY last falls through half its high level."""
    level = 0.5 * np.max(busy)
    if level < 0.25:
        raise MeasurementError("CAL_BUSY never rises, so the search is not seen")
    if busy[-1] > level:
        raise MeasurementError("CAL_BUSY is still high at the end of the run, so the search has not ended")
    above = busy > level
    index = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    share = (busy[index] - level) / (busy[index] - busy[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def first_edge(time, clocks):
    """First instant at which either logic clock passes half its high level."""
    firsts = []
    for clock in clocks:
        above = np.nonzero(clock > 0.5 * np.max(clock))[0]
        if np.max(clock) > 0.25 and len(above):
            firsts.append(time[above[0]])
    if not firsts:
        raise MeasurementError("no edge of GATE_A or GATE_B in the run")
    return min(firsts)


def drift(time, signal, edges):
    """Change of the cycle mean from the first to the last cycle, relative to the mean."""
    first = rectifier.average(time, signal, edges[0], edges[1])
    last = rectifier.average(time, signal, edges[-2], edges[-1])
    return abs(last - first) / abs(rectifier.average(time, signal, edges[0], edges[-1]))


def check_drift(time, vout, edges):
    """Drift of VRECT across the window, which must stay within the limit."""
    change = drift(time, vout, edges)
    if change > DRIFT_LIMIT:
        raise MeasurementError(f"VRECT drifts by {change * 100:.3f}% across the measured cycles, over {DRIFT_LIMIT * 100:g}%, so the run is rejected")
    return change


def check_after_search(time, busy, start, what):
    """Instant the search ended, which must come before start."""
    end = search_end(time, busy)
    if start < end:
        raise MeasurementError(f"the {what} start at {start * 1e6:.3f} us, before the search ended at {end * 1e6:.3f} us")
    return end


def check_window(time, busy, vout, edges):
    """The window's cycles must follow the search and hold VRECT within the drift limit.

    Returns the search's end and the drift across the window.
    """
    end = check_after_search(time, busy, edges[0], "measured cycles")
    return end, check_drift(time, vout, edges)
