#!/usr/bin/env python3
"""Plot the supply rejection of the regulator against frequency."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from settle import WaveformError, load_columns  # noqa: E402

# Specification points as frequency (Hz), least rejection (dB) and label
LIMITS = [(10e3, 40, "at least 40 dB"), (1e6, 20, "stretch, at least 20 dB")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="psrr.dat written by benches/psrr.sp")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--title", default="Supply rejection at 5 mA, tt, extracted core")
    args = parser.parse_args(argv)
    try:
        print(f"plot_psrr: reading {args.trace}")
        columns = load_columns(args.trace, ["frequency", "rejection"])
    except WaveformError as error:
        print(f"plot_psrr: {error}", file=sys.stderr)
        return 1

    # Draw the rejection with the specification's points
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.semilogx(columns["frequency"], columns["rejection"], linewidth=0.9, label="vin to vout")
    for frequency, least, label in LIMITS:
        axis.plot([frequency], [least], marker="^", color="black", linestyle="none", markersize=7)
        axis.annotate(label, (frequency, least), textcoords="offset points", xytext=(6, -12),
                      fontsize="small")
    axis.set_ylabel("rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_title(args.title)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot_psrr: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
