#!/usr/bin/env python3
"""Plot vout and the gate on the load step, model against transistors."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_fit import FitError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, with step.dat and model_step.dat")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--title", default="Load step 50 uA to 5 mA in 100 ns, tt")
    args = parser.parse_args(argv)
    try:
        print(f"plot_model_step: reading {args.run}")
        transistors = read_table(Path(args.run) / "step.dat", 3)
        model = read_table(Path(args.run) / "model_step.dat", 3)
    except FitError as error:
        print(f"plot_model_step: {error}", file=sys.stderr)
        return 1

    # Draw vout above the gate, both views on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    for table, label, style in ((transistors, "transistors (extracted core)", "-"), (model, "model", "--")):
        time = (table[:, 0] - 1e-6) * 1e9
        top.plot(time, table[:, 1], style, linewidth=1, label=label)
        bottom.plot(time, table[:, 2], style, linewidth=1, label=label)
    top.set_xlim(-100, 600)
    top.set_ylabel("vout (V)")
    top.set_title(args.title)
    top.legend(loc="lower right")
    bottom.set_ylabel("gate (V)")
    bottom.set_xlabel("time from the start of the step (ns)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"plot_model_step: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
