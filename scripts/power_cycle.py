#!/usr/bin/env python3
"""Restart figures from a Gruldo power-cycle waveform: the supply up, off, and back again."""

import argparse
import os
import sys

import numpy as np

from settle import PG_FLOOR, VOUT_TARGET, VOUT_WINDOW, WaveformError, load_columns, report, settle_time

# The supply counts as off at or below this level (1 mV), and the return starts at the last such sample
OFF_LEVEL = 0.001
# Power good counts as high above half of vin once vin is above this level
PG_VIN_FLOOR = 0.8
# The power-on reset counts only while vin is at or above this level, where the controller's cells switch
RESET_VIN_FLOOR = 1.2


def return_start(time, vin):
    """Index of the last sample with the supply off, after it has been up."""
    full = np.max(vin)
    if full <= RESET_VIN_FLOOR:
        raise WaveformError(f"vin peaks at {full:.3g} V, never up")
    up = np.flatnonzero(vin >= 0.9 * full)
    off = np.flatnonzero(vin <= OFF_LEVEL)
    off = off[off > up[0]]
    if off.size == 0:
        raise WaveformError("vin never goes off after it is up")
    start = off[-1]
    if not np.any(vin[start:] >= 0.9 * full):
        raise WaveformError("vin never comes back after it goes off")
    return start


def time_true(time, condition):
    """Total time for which `condition` holds, each sample standing for the interval that follows it."""
    return float(np.sum(np.diff(time) * condition[:-1]))


def longest_true(time, condition):
    """Longest stretch, from the first to the last sample of a run, for which `condition` holds."""
    longest = 0.0
    begin = None
    for index, value in enumerate(condition):
        if value and begin is None:
            begin = index
        if begin is not None and (not value or index == len(condition) - 1):
            end = index if value else index - 1
            longest = max(longest, float(time[end] - time[begin]))
            begin = None
    return longest


def cycle_figures(time, vin, vout, pg, por_n):
    start = return_start(time, vin)
    time, vin, vout, pg, por_n = (column[start:] for column in (time, vin, vout, pg, por_n))
    pg_high = (pg > 0.5 * vin) & (vin > PG_VIN_FLOOR)
    reset = (por_n < 0.5 * vin) & (vin >= RESET_VIN_FLOOR)
    vout_good = np.abs(vout - VOUT_TARGET) <= VOUT_WINDOW
    return {
        "pg_early": time_true(time, pg_high & (vout < PG_FLOOR)) * 1e6,
        "reset": longest_true(time, reset) * 1e6,
        "ready": (settle_time(time, vout_good & pg_high) - time[0]) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: power_cycle.dat in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "power_cycle.dat")
    names = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.por_n)"]
    return report("power_cycle", path, names, cycle_figures)


if __name__ == "__main__":
    sys.exit(main())
