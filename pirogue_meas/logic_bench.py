# ============================================================================
# logic_bench.py  self-checking bench of rect_cal around the model
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from itertools import product

import numpy as np

from . import MeasurementError, rectifier, report, spice_run
from .calmodel import CODES, PINS, codes_at, run_case, rising_edges
from .model import fitted
from .model_fit import printed

PERIOD = 1 / rectifier.FREQUENCY

# Search timing of rect_cal: three bits and the neighbour vote
WAIT_CYCLES = 32
BIT_CYCLES = 9
STEPS = 4

# A run at fixed codes holds them from 10 ns and reads its last 14
# cycles. Near a trip the sign flickers from cycle to cycle as VRECT
# settles, so a reading that is not the same in all 14 is marginal, and
# either outcome of the bit is accepted there.
SCAN_TSTOP = 3e-6
READ_CYCLES = 14

# Each step of a ladder must lie within this share of its mean step, or
# the search is no longer a binary search of the trip.
STEP_SHARE = (0.5, 1.5)

# Comparator offset of one half against the other in the unequal-halves
# cases, in off-ladder steps
UNEQUAL_STEPS = 2
REVERSE_LIMIT = 1.5e-9

LATE, EARLY, MARGINAL = True, False, None


# ---------------------------------------------------------------------------
# Record of checks
# ---------------------------------------------------------------------------

@dataclass
class Record:
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def check(self, case, what, passed, detail=""):
        line = f"{'pass' if passed else 'MISS'}  {case:<20} {what}" + (f"  ({detail})" if detail else "")
        self.lines.append(line)
        if not passed:
            self.misses.append(line)
        return passed


# ---------------------------------------------------------------------------
# Votes from the model's sign and gate pins
# ---------------------------------------------------------------------------

def falling_edges(time, clock, vdd):
    return rising_edges(time, vdd - clock, vdd)


def sampled(time, sign, instants, vdd):
    return np.interp(instants, time, sign) > 0.5 * vdd


def late_counts(columns, vdd, stop, cycles=READ_CYCLES):
    """Late turn-ons and turn-offs of each half over the last cycles before stop.

    A sign high at a rising gate edge is a late turn-on, and a sign low at
    a falling edge is a late turn-off, as rect_cal reads them.
    """
    time = columns["time"]
    counts = {}
    for half in ("a", "b"):
        clock, sign = columns[f"clock_{half}"], columns[f"sign_{half}"]
        rises = rising_edges(time, clock, vdd)
        falls = falling_edges(time, clock, vdd)
        rises, falls = rises[rises < stop][-cycles:], falls[falls < stop][-cycles:]
        if len(rises) < cycles or len(falls) < cycles:
            raise MeasurementError(f"half {half} has fewer than {cycles} gate cycles before {stop * 1e6:.3f} us")
        counts[f"on_{half}"] = int(np.count_nonzero(sampled(time, sign, rises, vdd)))
        counts[f"off_{half}"] = int(np.count_nonzero(~sampled(time, sign, falls, vdd)))
    return counts


def vote(count, cycles=READ_CYCLES):
    if count == cycles:
        return LATE
    if count == 0:
        return EARLY
    return MARGINAL


def reverse_times(columns, vth, start, stop):
    """Worst reverse conduction of each NMOS over the whole cycles between start and stop."""
    time = columns["time"]
    edges = rectifier.rising_crossings(time, columns["ac1"] - columns["ac2"])
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasurementError(f"fewer than two input cycles between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    cycles = list(zip(edges[:-1], edges[1:]))
    return {half: max(rectifier.reverse_time(time, columns[terminal], columns[f"switch_{half}"], *cycle, vth)
                      for cycle in cycles)
            for half, terminal in (("a", "ac1"), ("b", "ac2"))}


# ---------------------------------------------------------------------------
# Reference scan at fixed codes
# ---------------------------------------------------------------------------

# Readings of a run, in the order of CODES
READINGS = ["on_a", "off_a", "on_b", "off_b"]


def fixed(codes):
    """Deck parameters that hold each half's codes."""
    return {"cal": 0, "code_on": codes[0], "code_off": codes[1], "code_on_b": codes[2], "code_off_b": codes[3],
            "tstop": SCAN_TSTOP}


def scan(corner, label, card):
    """Votes of each half at each code, every code held equal."""
    vdd = corner.params["vdd"]
    table = {}
    for code in range(8):
        columns = run_case(corner, f"{label}_scan_{code}", fixed((code,) * 4), card)
        table[code] = late_counts(columns, vdd, SCAN_TSTOP)
    return table


def options(code, bit, decision):
    """Codes after deciding a bit; a marginal vote takes both ways."""
    if decision is LATE:
        return {code | bit}
    if decision is EARLY:
        return {code}
    return {code, code | bit}


def above(code):
    return min(code + 1, 7)


def neighbour(found):
    """Code of the neighbour vote: the one of found and found + 1 that bit
    0's trial did not read, and 7 again at 7."""
    return above(found) if found % 2 else found


def nearer(found, first, second, on, cycles=READ_CYCLES):
    """Codes that the neighbour vote may end at, from the late readings at
    bit 0's trial and at the neighbour. The upper code is the nearer when
    the two together read more than one run's worth of late samples; a tie
    keeps the late turn-on and the early turn-off. A marginal reading takes
    both ways."""
    if MARGINAL in (vote(first, cycles), vote(second, cycles)):
        return {found, above(found)}
    total = first + second
    upper = total > cycles if on else total >= cycles
    return {above(found) if upper else found}


def reference(corner, label, card, scanned=None):
    """Codes that each half's search may end at: the same search in Python,
    most significant bit first and then the neighbour vote, all four codes
    side by side, each trial a run at fixed codes and its votes. Readings of
    a scan on the same card stand for its trials at equal codes."""
    vdd = corner.params["vdd"]
    runs = {(code,) * 4: row for code, row in (scanned or {}).items()}

    def reading(trial):
        if trial not in runs:
            columns = run_case(corner, f"{label}_trial_{''.join(map(str, trial))}", fixed(trial), card)
            runs[trial] = late_counts(columns, vdd, SCAN_TSTOP)
        return runs[trial]

    # Bits, each path with the readings at its bit 0 trial
    paths = {((0, 0, 0, 0), None)}
    for bit in (4, 2, 1):
        following = set()
        for codes, _ in sorted(paths):
            trial = tuple(code | bit for code in codes)
            row = reading(trial)
            first = tuple(row[name] for name in READINGS) if bit == 1 else None
            choices = [options(code, bit, vote(row[name])) for code, name in zip(codes, READINGS)]
            following |= {(tuple(each), first) for each in product(*choices)}
        paths = following

    # Neighbour vote
    ends = set()
    for found, first in sorted(paths):
        row = reading(tuple(neighbour(code) for code in found))
        choices = [nearer(code, count, row[name], name.startswith("on"))
                   for code, count, name in zip(found, first, READINGS)]
        ends |= set(product(*choices))
    return {name: {codes[index] for codes in ends} for index, name in enumerate(CODES)}


def monotonic(counts):
    """Readings that never turn more late with the code: late, marginal, early."""
    rank = [{LATE: 2, MARGINAL: 1, EARLY: 0}[vote(count)] for count in counts]
    return all(later <= earlier for earlier, later in zip(rank, rank[1:]))


# ---------------------------------------------------------------------------
# Checks shared by the cases
# ---------------------------------------------------------------------------

def first_edge_after(columns, vdd, instant):
    time = columns["time"]
    edges = [rising_edges(time, columns[name], vdd) for name in ("clock_a", "clock_b")]
    after = [each[each > instant] for each in edges]
    after = [each[0] for each in after if len(each)]
    if not after:
        raise MeasurementError(f"no gate edge after {instant * 1e6:.3f} us")
    return min(after)


def busy_falls(columns, vdd):
    """Instants at which CAL_BUSY falls through half the supply."""
    return rising_edges(columns["time"], vdd - columns["cal_busy"], vdd)


def held(columns, vdd, start, stop, names):
    """Whether each named pin keeps one logic level from start to stop."""
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no sample between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return all(len(set((columns[name][inside] > 0.5 * vdd).tolist())) == 1 for name in names)


CODE_PINS = [pin for pins in PINS.values() for pin in pins]


def search_checks(record, case, columns, vdd, release, steps, allowed):
    """A search that starts at the first gate edge after release ends after
    the wait and the steps left, each half at codes that the reference
    allows."""
    start = first_edge_after(columns, vdd, release)
    falls = busy_falls(columns, vdd)
    falls = falls[falls > start]
    if not record.check(case, "CAL_BUSY falls after the enable", len(falls) > 0):
        return None
    end = falls[0]
    cycles = (end - start) * rectifier.FREQUENCY
    target = WAIT_CYCLES + BIT_CYCLES * steps
    record.check(case, f"search ends {target} cycles after the first gate edge", abs(cycles - target) < 1,
                 f"{cycles:.2f} cycles")
    found = codes_at(columns, vdd, end + 50e-9)
    for name in CODES:
        half, edge = name[-1].upper(), name.split("_")[1]
        record.check(case, f"half {half} turn-{edge} code as the reference search allows", found[name] in allowed[name],
                     f"{found[name]}, allowed {sorted(allowed[name])}")
    record.check(case, "codes held after the search", held(columns, vdd, end + 50e-9, columns["time"][-1], CODE_PINS))
    return end


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def step_window(step):
    """Cycles from the first gate edge to the middle of a step's vote; step
    0 is the most significant bit, searched first, and step 3 the neighbour
    vote."""
    return WAIT_CYCLES + BIT_CYCLES * step + BIT_CYCLES / 2


def gates_stopped(record, case, columns, vdd, start, stop):
    """PD high and no gate edge of either half from 100 ns after start to stop."""
    time = columns["time"]
    inside = (time >= start + 20e-9) & (time <= stop)
    record.check(case, "PD high through the power-down", bool(np.all(columns["pd"][inside] > 0.5 * vdd)))
    edges = np.concatenate([rising_edges(time, columns[name], vdd) for name in ("clock_a", "clock_b")])
    record.check(case, "no gate edge in power-down", not np.any((edges > start + 100e-9) & (edges < stop)))


def cases(record, corner, card, allowed):
    vdd = corner.params["vdd"]

    # Reset released with PD held low
    case = "reset_pd_low"
    columns = run_case(corner, case, {"tstop": "6u"}, card)
    first = first_edge_after(columns, vdd, 0)
    record.check(case, "CAL_BUSY high after reset", columns["cal_busy"][np.searchsorted(columns["time"], first)] > 0.5 * vdd)
    record.check(case, "every code 4 through the wait", all_four(codes_at(columns, vdd, first + (WAIT_CYCLES - 1) * PERIOD)))
    search_checks(record, case, columns, vdd, 0, STEPS, allowed)

    # Reset released in power-down, PD released at 1 us
    case = "reset_in_powerdown"
    release = 1e-6
    columns = run_case(corner, case, {"pd_start": 1, "pd_release": release, "tstop": "7u",
                                      "lowpd": 1, "tpd": 0, "trelease": release}, card)
    gates_stopped(record, case, columns, vdd, -100e-9, release)
    record.check(case, "every code 4 and CAL_BUSY high in power-down",
                 held(columns, vdd, 50e-9, release, CODE_PINS + ["cal_busy"]) and all_four(codes_at(columns, vdd, release)))
    search_checks(record, case, columns, vdd, release, STEPS, allowed)

    # RECAL in power-down after a finished search (DR9)
    case = "recal_in_powerdown"
    pd_on, recal, release = 5.5e-6, 5.8e-6, 6.2e-6
    columns = run_case(corner, case, {"pd_on": pd_on, "recal_at": recal, "pd_off": release, "tstop": "11.8u",
                                      "lowpd": 1, "tpd": pd_on, "trelease": release}, card)
    gates_stopped(record, case, columns, vdd, pd_on, release)
    before = codes_at(columns, vdd, pd_on)
    busy = columns["cal_busy"][np.searchsorted(columns["time"], [recal + 150e-9, release])] > 0.5 * vdd
    record.check(case, "RECAL in power-down raises CAL_BUSY", bool(np.all(busy)))
    record.check(case, "codes held in power-down", held(columns, vdd, pd_on, release, CODE_PINS))
    record.check(case, "codes held through the wait after release",
                 codes_at(columns, vdd, first_edge_after(columns, vdd, release) + (WAIT_CYCLES - 1) * PERIOD) == before)
    search_checks(record, case, columns, vdd, release, STEPS, allowed)

    # Power-down during each bit and the neighbour vote (DR9)
    for index in range(STEPS):
        case = f"powerdown_bit{2 - index}" if index < 3 else "powerdown_neighbour"
        pd_on = first + step_window(index) * PERIOD
        release = pd_on + 0.3e-6
        columns = run_case(corner, case, {"pd_on": pd_on, "pd_off": release, "tstop": "8.5u",
                                          "lowpd": 1, "tpd": pd_on, "trelease": release}, card)
        gates_stopped(record, case, columns, vdd, pd_on, release)
        before = codes_at(columns, vdd, pd_on)
        record.check(case, "codes and CAL_BUSY held in power-down",
                     held(columns, vdd, pd_on + 20e-9, release, CODE_PINS + ["cal_busy"])
                     and columns["cal_busy"][np.searchsorted(columns["time"], release)] > 0.5 * vdd)
        end = search_checks(record, case, columns, vdd, release, STEPS - index, allowed)
        if end is not None and 0 < index < 3:
            # Bits decided before the power-down are kept in the code that
            # bit 0 leaves, which the neighbour vote may raise by one.
            mask = 0b111 & ~((1 << (3 - index)) - 1)
            after = codes_at(columns, vdd, end + 50e-9)
            record.check(case, "bits decided before power-down kept",
                         all(kept(before[name], after[name], mask) for name in CODES),
                         f"{before} before, {after} after")


def kept(before, after, mask):
    """Whether the search's end, or the code one below it, holds the masked bits of before."""
    return any(code & mask == before & mask for code in (after, after - 1) if code >= 0)


def all_four(codes):
    return all(code == 4 for code in codes.values())


def unequal(record, corner, params, base_card, sign):
    """Unequal halves (DR8): half B's comparator offset by sign times two
    off-ladder steps. Each half must end on its own reference codes, the
    reference off codes of the halves must differ, and neither half may
    conduct backwards at the end."""
    case = f"unequal_{'plus' if sign > 0 else 'minus'}"
    shift = sign * UNEQUAL_STEPS * params["off_seg1"]
    card = corner.folder / f"card_{case}.spice"
    card.write_text(base_card.read_text() + f"+ on_offset_b = {shift:.6e}\n+ off_offset_b = {-shift:.6e}\n")
    allowed = reference(corner, case, card)
    record.check(case, "reference off codes of the halves apart", not allowed["code_off_a"] & allowed["code_off_b"],
                 f"A {sorted(allowed['code_off_a'])}, B {sorted(allowed['code_off_b'])}")
    vdd = corner.params["vdd"]
    columns = run_case(corner, case, {"tstop": "6u"}, card)
    end = search_checks(record, case, columns, vdd, 0, STEPS, allowed)
    if end is None:
        return
    reverse = reverse_times(columns, params["vth_n"], end + 0.1e-6, columns["time"][-1])
    for half in ("a", "b"):
        role = "later" if half == ("b" if sign > 0 else "a") else "earlier"
        record.check(case, f"{role} half ({half.upper()}) within the reverse-conduction limit after the search",
                     reverse[half] <= REVERSE_LIMIT, f"{reverse[half] * 1e9:.2f} ns")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def ladder_checks(record, params):
    for ladder in ("on", "off"):
        steps = np.array([params[f"{ladder}_seg1"], params[f"{ladder}_seg2"] / 2, params[f"{ladder}_seg4"] / 4])
        share = steps / np.mean(steps)
        record.check("ladders", f"{ladder} ladder steps within {STEP_SHARE[0]} to {STEP_SHARE[1]} of their mean",
                     bool(np.all((share >= STEP_SHARE[0]) & (share <= STEP_SHARE[1]))),
                     " ".join(f"{step * 1e3:.2f}" for step in steps) + " mV")


def scan_checks(record, table):
    for edge in ("on", "off"):
        for half in ("a", "b"):
            counts = [table[code][f"{edge}_{half}"] for code in range(8)]
            record.check("scan", f"turn-{edge} of half {half.upper()} never later at a higher code",
                         monotonic(counts), " ".join(map(str, counts)))


def bench(corner):
    params, quality = fitted(corner)
    base_card = corner.folder / "card.spice"
    record = Record()

    ladder_checks(record, params)
    table = scan(corner, "nominal", base_card)
    scan_checks(record, table)
    allowed = reference(corner, "nominal", base_card, table)
    cases(record, corner, base_card, allowed)
    for sign in (1, -1):
        unequal(record, corner, params, base_card, sign)

    (corner.folder / "logic_checks.txt").write_text("\n".join(record.lines) + "\n")
    for line in record.misses:
        print(line, file=sys.stderr)
    return {
        "failures": len(record.misses),
        "checks": len(record.lines),
        **{f"allowed_{name[5:]}": [min(allowed[name]), max(allowed[name])] for name in CODES},
        **printed(params, quality),
    }


def main(argv=None):
    argparse.ArgumentParser(description="logic bench: rect_cal around the model fitted at the corner").parse_args(argv)
    return report.run(lambda: bench(spice_run.Corner.from_environment()))


if __name__ == "__main__":
    sys.exit(main())
