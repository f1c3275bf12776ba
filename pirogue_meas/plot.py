# ============================================================================
# plot.py  datasheet curves from a rect bench table
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import MeasurementError, rectifier, rect, waveform


def rect_waveforms(columns, title, path, cycles=2):
    time = columns["time"]
    edges = rectifier.cycle_edges(time, columns["vin"], cycles)
    shown = (time >= edges[0]) & (time <= edges[-1])
    nanoseconds = (time[shown] - edges[0]) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(nanoseconds, columns["vin"][shown], label="AC1 - AC2")
    top.plot(nanoseconds, columns["vout"][shown], label="VRECT")
    top.plot(nanoseconds, columns["gate_a"][shown], label="gate A")
    top.plot(nanoseconds, columns["gate_b"][shown], label="gate B")
    top.set_ylabel("V")
    top.legend(loc="lower left", fontsize=7, ncol=4)
    top.grid(alpha=0.3)
    bottom.plot(nanoseconds, columns["ac1"][shown], label="AC1")
    bottom.plot(nanoseconds, columns["ac2"][shown], label="AC2")
    bottom.set_ylabel("V")
    bottom.set_xlabel("ns")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plot of a rect bench run")
    parser.add_argument("table", help="wrdata file of a rect run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        rect_waveforms(waveform.read(args.table, rect.COLUMNS), args.title, args.png)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
