# ============================================================================
# supply.py  control supply current of each block from device currents
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, rectifier

# Block of each instance below the macro, by instance name
BLOCKS = [
    (re.compile(r"^x[ab]\.xcore\."), "half_core"),
    (re.compile(r"^x[ab]\.xsign\."), "detector"),
    (re.compile(r"^x[ab]\.xdelay\."), "sample_delay"),
    (re.compile(r"^x[ab]\.xseq\."), "sequencer"),
    (re.compile(r"^xbias\."), "bias"),
    (re.compile(r"^xup_"), "shifters"),
]
NAMES = [name for _, name in BLOCKS]
MOSFETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
           "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
VECTOR = re.compile(r"^(?:i\()?@m\.xdut\.(.+)\.m(sky130_fd_pr__\w+)\[id\]\)?$")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, cell)])} of every .subckt in the files."""
    cells = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().split("\n"):
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = cells[words[1]] = (ports, [])
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                current[1].append((words[0], plain[:-1], plain[-1]))
            elif current is not None and key[0] in "rmd":
                current[1].append((words[0], words[1:3], None))
    return cells


def supply_devices(cells, top="pirogue_rect", supply="VCTL", ground="GND"):
    """(path, cell, other end) of each transistor whose drain or source, not
    both, is on supply; the other end is None at ground.

    Any other device on the supply (a resistor or diode) would carry current
    that no saved vector holds, so it is an error rather than a silent
    omission.
    """
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top} in the netlists")
    found = []

    def walk(cell, nets, prefix):
        ports, instances = cells[cell]
        for instance, nodes, child in instances:
            bound = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if child is None:
                if supply in bound:
                    raise MeasurementError(f"{prefix}{instance} sits on {supply}, and its current is not saved")
            elif child in MOSFETS:
                drain, _, source, _ = bound
                if (drain == supply) != (source == supply):
                    other = source if drain == supply else drain
                    if other in cells[top][0] and other != ground:
                        raise MeasurementError(f"{prefix}{instance} joins {supply} to the macro's pin {other}")
                    found.append((f"{prefix}{instance}".lower(), child, None if other == ground else other.lower()))
            elif child.startswith("sky130_fd_pr__"):
                if supply in bound:
                    raise MeasurementError(f"{prefix}{instance} ({child}) sits on {supply}, and its current is not saved")
            elif child in cells:
                walk(child, dict(zip(cells[child][0], bound)), f"{prefix}{instance}.")
            else:
                raise MeasurementError(f"{prefix}{instance}: no subcircuit {child}")

    walk(top, {port: port for port in cells[top][0]}, "")
    return found


def block_of(path):
    for pattern, name in BLOCKS:
        if pattern.match(path):
            return name
    return None


def save_lines(devices, instance="xdut"):
    """A .save line of each device's current and of its channel's other end.

    ngspice gives [id] as the channel current from its higher end to its
    lower one, whatever the terminals' names, so the sign of the current
    out of the supply comes from the other end's voltage.
    """
    lines = []
    for path, cell, other in devices:
        if block_of(path) is None:
            raise MeasurementError(f"{path} on the control supply belongs to no block")
        node = f" v({instance}.{other})" if other else ""
        lines.append(f".save @m.{instance}.{path}.m{cell}[id]{node}")
    return lines


def read_pairs(path):
    """{current vector: other end's vector or None} from a file of .save lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the saved device list: {error}") from error
    pairs = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] != ".save" or len(words) not in (2, 3) or not VECTOR.match(words[1]):
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        pairs[f"i({words[1]})"] = words[2] if len(words) == 3 else None
    if not pairs:
        raise MeasurementError(f"{path}: no devices")
    return pairs


# ---------------------------------------------------------------------------
# Raw file and figures
# ---------------------------------------------------------------------------

def read_raw(path):
    """{name: vector} of a binary ngspice raw file of one real analysis."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read the supply currents: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable header") from error
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if len(names) != count or values.size != count * points:
        raise MeasurementError(f"{path}: {values.size} values, not {count} vectors of {points} points")
    return dict(zip(names, values.reshape(points, count).T))


def block_power(time, vctl, vectors, pairs, start, stop):
    """Mean control supply power of each block over the window, in mW.

    vectors holds the run's saved vectors, and pairs names each device's
    current with its channel's other end (None at ground). The current leaves
    the supply while the other end lies below it. A block with no device or
    a vector missing from the run fails.
    """
    sums = {name: np.zeros_like(time) for name in NAMES}
    for vector, other in pairs.items():
        missing = [name for name in (vector, other) if name and name not in vectors]
        if missing:
            raise MeasurementError(f"the run saved no {', '.join(missing)}")
        block = block_of(VECTOR.match(vector).group(1))
        if block is None:
            raise MeasurementError(f"{vector} belongs to no block")
        below = np.sign(vctl - vectors[other]) if other else 1.0
        sums[block] = sums[block] + below * vectors[vector]
    empty = [name for name in NAMES if not np.any(sums[name])]
    if empty:
        raise MeasurementError(f"no supply current saved for {', '.join(empty)}")
    return {f"control_power_{name}_mw": rectifier.average(time, vctl * sums[name], start, stop) * 1e3
            for name in NAMES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="save lines of the control supply's device currents")
    parser.add_argument("netlists", nargs="+", help="netlists holding pirogue_rect and every cell below it")
    parser.add_argument("--out", required=True, help="file of .save lines to write")
    args = parser.parse_args(argv)
    try:
        lines = save_lines(supply_devices(read_subcircuits(args.netlists)))
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("* control supply currents of the macro's blocks, generated by pirogue_meas.supply\n"
                              + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
