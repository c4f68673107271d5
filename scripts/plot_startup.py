#!/usr/bin/env python3
"""Plot a start-up of the whole regulator."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from settle import WaveformError, load_columns, startup_figures  # noqa: E402

NAMES = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.nres)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="startup.dat written by benches/startup.sp")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--title", default="Start-up on a 10 us ramp, tt, extracted core")
    args = parser.parse_args(argv)
    try:
        print(f"plot_startup: reading {args.waveform}")
        columns = load_columns(args.waveform, NAMES)
        time, vin, vout, pg, bias = (columns[name] for name in NAMES)
        figures = startup_figures(time, vin, vout, pg, bias)
    except WaveformError as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1
    print(f"plot_startup: bias ready {figures['bias_ready']:.1f} us, "
          f"regulator ready {figures['ready']:.1f} us")

    # Draw the supply, output and power good above the bias node
    micro = time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, vin, linewidth=0.8, label="vin")
    top.plot(micro, vout, linewidth=0.8, label="vout")
    top.plot(micro, pg, linewidth=0.8, label="pg")
    top.set_ylabel("V")
    top.set_title(args.title)
    bottom.plot(micro, bias, color="tab:purple", linewidth=0.8)
    bottom.set_ylabel("nres (V)")
    bottom.set_xlabel("time (us)")

    # Mark the ready times that the bench reports
    for axis in (top, bottom):
        axis.axvline(figures["bias_ready"], color="grey", linestyle=":", linewidth=0.8)
        axis.axvline(figures["ready"], color="grey", linestyle="--", linewidth=0.8)
    top.plot([], [], color="grey", linestyle=":", label=f"bias ready {figures['bias_ready']:.1f} us")
    top.plot([], [], color="grey", linestyle="--", label=f"regulator ready {figures['ready']:.1f} us")
    top.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot_startup: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
