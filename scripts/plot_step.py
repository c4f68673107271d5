#!/usr/bin/env python3
"""Plot vout and pg from a run of the step bench."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from settle import WaveformError, load_columns  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="step.dat written by benches/step.sp")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--title", default="Load steps 50 uA to 5 mA, tt, schematic")
    args = parser.parse_args(argv)
    try:
        print(f"plot_step: reading {args.waveform}")
        columns = load_columns(args.waveform, ["time", "v(vout)", "v(pg)"])
    except WaveformError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1

    # Draw vout above pg on one time axis
    time = columns["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, columns["v(vout)"], linewidth=0.8)
    top.axhspan(1.176, 1.224, color="tab:green", alpha=0.15, label="1.200 V +/- 24 mV")
    top.set_ylabel("vout (V)")
    top.set_ylim(0.95, 1.45)
    top.legend(loc="upper right")
    top.set_title(args.title)
    bottom.plot(time, columns["v(pg)"], color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("pg (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot_step: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
