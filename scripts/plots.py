#!/usr/bin/env python3
"""Draw the datasheet's plots and the layout pictures."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_fit import FitError, read_table  # noqa: E402
from settle import WaveformError, load_columns, startup_figures  # noqa: E402

STARTUP_NAMES = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.nres)"]

# Specification points as frequency (Hz), least rejection (dB) and label
PSRR_LIMITS = [(10e3, 40, "at least 40 dB"), (1e6, 20, "stretch, at least 20 dB")]

# GDS layer, datatype, colour, in drawing order
LAYOUT_LAYERS = [
    ((64, 20), "#c8c8c8", "nwell"),
    ((65, 20), "#2e9c3c", "diff"),
    ((65, 44), "#8fd18f", "tap"),
    ((66, 20), "#d2373c", "poly"),
    ((67, 20), "#a050c8", "li"),
    ((68, 20), "#3c6ee6", "met1"),
    ((69, 20), "#e6a01e", "met2"),
    ((70, 20), "#30b0b0", "met3"),
    ((89, 44), "#e05090", "capm"),
    ((71, 20), "#7a5230", "met4"),
]


class PlotError(Exception):
    """An input that cannot be plotted."""


def two_panels(height_ratios=(1, 1), height=4.5):
    return plt.subplots(2, 1, sharex=True, figsize=(7, height),
                        gridspec_kw={"height_ratios": list(height_ratios)})


def step(args):
    print(f"plots: reading {args.waveform}")
    columns = load_columns(args.waveform, ["time", "v(vout)", "v(pg)"])

    # Draw vout above pg on one time axis
    time = columns["time"] * 1e6
    figure, (top, bottom) = two_panels((3, 1))
    top.plot(time, columns["v(vout)"], linewidth=0.8)
    top.axhspan(1.176, 1.224, color="tab:green", alpha=0.15, label="1.200 V +/- 24 mV")
    top.set_ylabel("vout (V)")
    top.set_ylim(0.95, 1.45)
    top.legend(loc="upper right")
    top.set_title(args.title)
    bottom.plot(time, columns["v(pg)"], color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("pg (V)")
    bottom.set_xlabel("time (us)")
    return figure


def startup(args):
    print(f"plots: reading {args.waveform}")
    columns = load_columns(args.waveform, STARTUP_NAMES)
    time, vin, vout, pg, bias = (columns[name] for name in STARTUP_NAMES)
    figures = startup_figures(time, vin, vout, pg, bias)
    print(f"plots: bias ready {figures['bias_ready']:.1f} us, regulator ready {figures['ready']:.1f} us")

    # Draw the supply, output and power good above the bias node
    micro = time * 1e6
    figure, (top, bottom) = two_panels((3, 1))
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
    return figure


def loop(args):
    if len(args.labels) != len(args.traces):
        raise PlotError(f"{len(args.traces)} files for {len(args.labels)} labels")
    traces = []
    for path in args.traces:
        print(f"plots: reading {path}")
        traces.append(load_columns(path, ["frequency", "gain_db", "phase"]))

    # Draw magnitude above phase on one frequency axis
    figure, (top, bottom) = two_panels(height=5)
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
    return figure


def psrr(args):
    print(f"plots: reading {args.trace}")
    columns = load_columns(args.trace, ["frequency", "rejection"])

    # Draw the rejection with the specification's points
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.semilogx(columns["frequency"], columns["rejection"], linewidth=0.9, label="vin to vout")
    for frequency, least, label in PSRR_LIMITS:
        axis.plot([frequency], [least], marker="^", color="black", linestyle="none", markersize=7)
        axis.annotate(label, (frequency, least), textcoords="offset points", xytext=(6, -12),
                      fontsize="small")
    axis.set_ylabel("rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_title(args.title)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="upper right")
    return figure


def trim(args):
    curves = []
    for path in args.curves:
        print(f"plots: reading {path}")
        curves.append(load_columns(path, ["temp", "mid", "trimmed"]))

    # Draw every sample before and after its trim, with the project's 12 mV band
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.axhspan(1.188, 1.212, color="tab:green", alpha=0.15, label="1.200 V +/- 12 mV")
    for index, columns in enumerate(curves):
        axis.plot(columns["temp"], columns["mid"], color="grey", linewidth=0.8, marker=".",
                  label="mid code, untrimmed" if index == 0 else None)
        axis.plot(columns["temp"], columns["trimmed"], color="tab:blue", linewidth=0.9, marker=".",
                  label="code chosen at 27 C" if index == 0 else None)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vout at 50 uA (V)")
    axis.set_title(args.title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize="small")
    return figure


def model_step(args):
    print(f"plots: reading {args.run}")
    transistors = read_table(Path(args.run) / "step.dat", 3)
    model = read_table(Path(args.run) / "model_step.dat", 3)

    # Draw vout above the gate, both views on one time axis
    figure, (top, bottom) = two_panels()
    for table, label, style in ((transistors, args.transistors, "-"), (model, "model", "--")):
        time = (table[:, 0] - 1e-6) * 1e9
        top.plot(time, table[:, 1], style, linewidth=1, label=label)
        bottom.plot(time, table[:, 2], style, linewidth=1, label=label)
    top.set_xlim(-100, 600)
    top.set_ylabel("vout (V)")
    top.set_title(args.title)
    top.legend(loc="lower right")
    bottom.set_ylabel("gate (V)")
    bottom.set_xlabel("time from the start of the step (ns)")
    return figure


def layout(args):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(args.gds):
        raise PlotError(f"{args.gds}: no such file")

    # Load the layout and keep its top cell
    print(f"plots: reading {args.gds}")
    cells = db.Layout()
    try:
        cells.read(args.gds)
    except RuntimeError as error:
        raise PlotError(str(error)) from error
    tops = cells.top_cells()
    if len(tops) != 1:
        raise PlotError(f"expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()

    # Draw the chosen layers, every level of the hierarchy
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYOUT_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(2.0, 2.0))

    # Save at the height that keeps the aspect ratio
    height = max(1, round(args.width * (box.height() + 4.0) / (box.width() + 4.0)))
    view.save_image(args.output, args.width, height)
    print(f"plots: wrote {args.output}, {box.width():.0f} x {box.height():.0f} um")


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)

    # Waveform plots
    entry = plots.add_parser("step", help="vout and pg from the step bench")
    entry.add_argument("waveform", help="step.dat written by benches/step.sp")
    entry.set_defaults(draw=step)
    entry = plots.add_parser("startup", help="start-up of the whole regulator")
    entry.add_argument("waveform", help="startup.dat written by benches/startup.sp")
    entry.set_defaults(draw=startup)
    entry = plots.add_parser("loop", help="loop gain at several loads")
    entry.add_argument("traces", nargs="+", help="loop.dat files written by benches/loop.sp")
    entry.add_argument("--labels", nargs="+", required=True, help="one label for each file")
    entry.set_defaults(draw=loop)
    entry = plots.add_parser("psrr", help="supply rejection against frequency")
    entry.add_argument("trace", help="psrr.dat written by benches/psrr.sp")
    entry.set_defaults(draw=psrr)
    entry = plots.add_parser("trim", help="vout against temperature before and after trim")
    entry.add_argument("curves", nargs="+", help="curve.dat files written by scripts/trim_search.py --curve")
    entry.set_defaults(draw=trim)
    entry = plots.add_parser("model-step", help="load step, model against transistors")
    entry.add_argument("run", help="run folder of the model bench, with step.dat and model_step.dat")
    entry.add_argument("--transistors", required=True, help="legend of the transistors' trace")
    entry.set_defaults(draw=model_step)
    for name in ("step", "startup", "loop", "psrr", "trim", "model-step"):
        plots.choices[name].add_argument("--title", required=True, help="title, with the corner and view")
        plots.choices[name].add_argument("-o", "--output", required=True, help="PNG file")

    # Layout picture
    entry = plots.add_parser("layout", help="picture of a drawn cell from its GDS")
    entry.add_argument("gds", help="layout to draw")
    entry.add_argument("-o", "--output", required=True, help="PNG file")
    entry.add_argument("--width", type=int, default=900, help="picture width in pixels")
    entry.set_defaults(draw=layout)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        figure = args.draw(args)
    except (PlotError, WaveformError, FitError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if figure is not None:
        figure.tight_layout()
        figure.savefig(args.output, dpi=80 if args.plot == "model-step" else 90)
        plt.close(figure)
        print(f"plots: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
