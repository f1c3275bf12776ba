# ============================================================================
# rect.py  figures of the rect bench from its waveform table
# ============================================================================

import argparse
import sys

import numpy as np

from . import MeasurementError, calibration, rectifier, report, supply, waveform

CODES = ["code_on_a", "code_off_a", "code_on_b", "code_off_b"]
COLUMNS = ["time", "vin", "iin", "vout", "vctl", "ictl", "gate_a", "gate_b", "ac1", "ac2", "cal_busy",
           "clock_a", "clock_b", "code_source", "iload", "vdd", "ivdd"] + CODES
LEVEL_TOLERANCE = 0.01
LOAD_TOLERANCE  = 0.01


def channels(columns):
    """(reverse drain-source voltage, drive, device kind) of each switch.

    The NMOS sources sit at ground. Each PMOS joins its terminal to VRECT,
    with the other terminal as its gate and the higher of its ends as source.
    """
    ac1, ac2, vout = columns["ac1"], columns["ac2"], columns["vout"]
    return {
        "nmos_a": (ac1, columns["gate_a"], "n"),
        "nmos_b": (ac2, columns["gate_b"], "n"),
        "pmos_1": (vout - ac1, np.maximum(ac1, vout) - ac2, "p"),
        "pmos_2": (vout - ac2, np.maximum(ac2, vout) - ac1, "p"),
    }


def read_thresholds(path):
    """Threshold voltages of the switch devices at the run's corner."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read the thresholds: {error}") from error
    found = {}
    for line in filter(None, (line.strip() for line in text.split("\n"))):
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = abs(float(value))
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
    missing = {"vth_n", "vth_p"} - set(found)
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    return {"n": found["vth_n"], "p": found["vth_p"]}


def check_code_source(columns, cal):
    """The run must have taken its codes from where the measurement expects.

    The bench's code_source column is 1 with the codes from rect_cal and 0
    with fixed codes.
    """
    source = columns["code_source"]
    if np.any(np.abs(source - cal) > 0.01):
        found = "rect_cal" if np.max(source) > 0.5 else "fixed codes"
        raise MeasurementError(f"the run took its codes from {found}, not from {'rect_cal' if cal else 'fixed codes'}")


def check_load(columns, load, start, stop):
    """The load that P_out is taken across must be the run's own.

    Output power comes from VRECT and the load given, so a wrong load would
    read a wrong PCE with nothing else amiss. The deck's resistor is exact
    and the rows' loads lie a factor of two or more apart, hence 1%.
    """
    found = rectifier.load_resistance(columns["time"], columns["vout"], columns["iload"], start, stop)
    if abs(found - load) > LOAD_TOLERANCE * load:
        raise MeasurementError(f"the run's load is {found:.6g} Ohm, not the {load:g} Ohm given, so the run is rejected")


def held_codes(columns, start, stop):
    """Each half's codes, which must hold one value from start to stop.

    The deck writes each code as the sum of its bits read at half the logic
    supply, so a value that is not a whole code from 0 to 7 is no reading.
    """
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no sample in the measurement window to read the codes from")
    found = {}
    for name in CODES:
        values = np.unique(columns[name][inside])
        if len(values) != 1:
            raise MeasurementError(f"{name} changes in the measurement window: {', '.join(f'{v:g}' for v in values)}")
        value = values[0]
        if value != round(value) or not 0 <= value <= 7:
            raise MeasurementError(f"{name} reads {value:g}, no code")
        found[name] = int(round(value))
    return found


def figures(columns, vpk, cycles, thresholds, cal=1, load=rectifier.LOAD_OHM, logic_supply=True, devices=None):
    """Figures of one run. The switch-delay model draws nothing from VDD,
    so a run on it is read with logic_supply False. devices, the vectors of
    the run's raw file and the pairs of supply.read_pairs, adds the control
    power of each block."""
    time = columns["time"]
    check_code_source(columns, cal)
    edges = rectifier.cycle_edges(time, columns["vin"], cycles)
    start, stop = edges[0], edges[-1]
    check_load(columns, load, start, stop)

    # Level loop check
    peak = rectifier.input_peak(time, columns["vin"], edges)
    if abs(peak - vpk) > LEVEL_TOLERANCE * vpk:
        raise MeasurementError(f"input peak {peak:.3f} V is not within 1% of {vpk:g} V, so the run is rejected")

    # Search ended and output settled
    # Fixed codes hold from the start, so their window need not follow the
    # search, which still runs beside them.
    if cal:
        search_end, drift = calibration.check_window(time, columns["cal_busy"], columns["vout"], edges)
        first_edge = calibration.first_edge(time, (columns["clock_a"], columns["clock_b"]))
    else:
        drift = calibration.check_drift(time, columns["vout"], edges)

    # Conversion
    pce, pin, pout = rectifier.efficiency(time, columns["vin"], columns["iin"], columns["vout"], edges, load)
    vout = rectifier.average(time, columns["vout"], start, stop)
    control = rectifier.average(time, columns["vctl"] * columns["ictl"], start, stop)
    resistance, capacitance = rectifier.input_admittance(time, columns["vin"], columns["iin"], start, stop)

    # Switching, per switch and cycle
    vctl = rectifier.average(time, columns["vctl"], start, stop)
    bounds = list(zip(edges[:-1], edges[1:]))
    reverse = {name: [rectifier.reverse_time(time, voltage, drive, *cycle, thresholds[kind]) for cycle in bounds]
               for name, (voltage, drive, kind) in channels(columns).items()}
    pulses = {switch: [rectifier.pulse_count(time, columns[f"gate_{switch}"], *cycle, rectifier.PULSE_HIGH * vctl,
                                             rectifier.PULSE_LOW * vctl) for cycle in bounds]
              for switch in ("a", "b")}

    found = {
        "pce_pct": pce,
        "vcr": vout / peak,
        "reverse_ns": rectifier.worst_case(reverse).value * 1e9,
        "reverse_nmos_ns": rectifier.worst_case({name: reverse[name] for name in ("nmos_a", "nmos_b")}).value * 1e9,
        **{f"reverse_ns_{name}": max(values) * 1e9 for name, values in reverse.items()},
        "control_power_mw": control * 1e3,
        "pout_mw": pout * 1e3,
        "pin_mw": pin * 1e3,
        "vout_v": vout,
        "vin_peak": peak,
        "input_resistance_ohm": resistance,
        "input_capacitance_pf": capacitance * 1e12,
        "gate_pulses_per_cycle": [rectifier.worst_case(pulses, False).value, rectifier.worst_case(pulses).value],
        "vout_drift_pct": drift * 100,
    }
    if cal:
        found["cal_end_cycle"] = (search_end - first_edge) * rectifier.FREQUENCY

    # Codes of each half
    codes = held_codes(columns, start, stop)
    found.update(codes)
    found["codes_min"] = min(codes.values())
    found["codes_max"] = max(codes.values())

    # Control power by block
    if devices is not None:
        vectors, pairs = devices
        if "time" not in vectors or "v(vctl)" not in vectors:
            raise MeasurementError("the supply currents' file holds no time or v(vctl)")
        found.update(supply.block_power(vectors["time"], vectors["v(vctl)"], vectors, pairs, start, stop))

    # Logic supply
    if logic_supply:
        found["vdd_current_ua"] = rectifier.supply_current(time, columns["ivdd"], start, stop) * 1e6
        found["vdd_power_uw"] = rectifier.average(time, columns["vdd"] * columns["ivdd"], start, stop) * 1e6
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the rect bench")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--vpk", type=float, required=True, help="input peak the level loop holds, V")
    parser.add_argument("--thresholds", required=True, help="file giving vth_n and vth_p of the switch devices")
    parser.add_argument("--cycles", type=int, default=8, help="whole cycles measured at the end of the run, after the search")
    parser.add_argument("--cal", type=lambda text: int(float(text)), choices=(0, 1), default=1,
                        help="1: codes from rect_cal, window after the search; 0: fixed codes")
    parser.add_argument("--load", type=float, default=rectifier.LOAD_OHM, help="load resistance of the run, Ohm")
    parser.add_argument("--supply", nargs=2, metavar=("RAW", "SAVES"),
                        help="raw file of the run and the .save lines of the control supply's devices")
    args = parser.parse_args(argv)

    def devices():
        return (supply.read_raw(args.supply[0]), supply.read_pairs(args.supply[1])) if args.supply else None

    return report.run(lambda: figures(waveform.read(args.table, COLUMNS), args.vpk, args.cycles,
                                      read_thresholds(args.thresholds), args.cal, args.load, devices=devices()))


if __name__ == "__main__":
    sys.exit(main())
