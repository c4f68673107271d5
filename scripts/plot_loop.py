#!/usr/bin/env python3
"""Plot the loop gain of the regulator at several loads."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from settle import WaveformError, load_columns  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("traces", nargs="+", help="loop.dat files written by benches/loop.sp")
    parser.add_argument("--labels", nargs="+", required=True, help="one label for each file")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--title", default="Loop gain, tt, extracted core")
    args = parser.parse_args(argv)
    if len(args.labels) != len(args.traces):
        print(f"plot_loop: {len(args.traces)} files for {len(args.labels)} labels", file=sys.stderr)
        return 1
    try:
        traces = []
        for path in args.traces:
            print(f"plot_loop: reading {path}")
            traces.append(load_columns(path, ["frequency", "gain_db", "phase"]))
    except WaveformError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    # Draw magnitude above phase on one frequency axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for label, columns in zip(args.labels, traces):
        top.semilogx(columns["frequency"], columns["gain_db"], linewidth=0.9, label=label)
        bottom.semilogx(columns["frequency"], columns["phase"], linewidth=0.9, label=label)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("magnitude (dB)")
    top.set_title(args.title)
    top.legend(loc="upper right")
    bottom.axhline(-180, color="grey", linewidth=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot_loop: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
