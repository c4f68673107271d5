#!/usr/bin/env python3
"""Start-up times from a Gruldo start-up waveform."""

import argparse
import os
import sys

import numpy as np

VOUT_TARGET = 1.200
VOUT_WINDOW = 0.024
PG_FLOOR = 1.000
LOGIC_FLOOR = 0.4
BIAS_TOLERANCE = 0.10


class WaveformError(Exception):
    pass


def load_columns(path, names):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable row ({error})") from None
    if data.size == 0:
        raise WaveformError(f"{path}: no samples")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {}
    for name in names:
        if name not in header:
            raise WaveformError(f"{path}: column {name} missing")
        columns[name] = data[:, header.index(name)]
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def last_entry(time, good):
    """First time from which `good` holds to the end, or None where it ends false."""
    good = np.asarray(good, dtype=bool)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return float(time[0]) if bad.size == 0 else float(time[bad[-1] + 1])


def settle_time(time, good):
    """First time from which `good` holds to the end of the record."""
    moment = last_entry(time, good)
    if moment is None:
        raise WaveformError("condition not met at the end of the record")
    return moment


def logic_high(signal, vin):
    """High means above half of vin and able to turn on an nfet_01v8."""
    return (signal > 0.5 * vin) & (signal > LOGIC_FLOOR)


def startup_figures(time, vin, vout, pg, bias):
    final = np.mean(bias[time >= time[-1] - 0.05 * (time[-1] - time[0])])
    if final <= 0:
        raise WaveformError("bias node ends at or below zero")
    bias_good = np.abs(bias / final - 1) <= BIAS_TOLERANCE
    pg_high = logic_high(pg, vin)
    vout_good = np.abs(vout - VOUT_TARGET) <= VOUT_WINDOW
    return {
        "bias_ready": settle_time(time, bias_good) * 1e6,
        "ready": settle_time(time, vout_good & pg_high) * 1e6,
        "pg_early": int(np.any(pg_high & (vout < PG_FLOOR))),
    }


def report(label, path, names, measure):
    """Print the figures that `measure` takes from the named columns, or the reason there are none."""
    try:
        print(f"{label}: reading {path}", file=sys.stderr)
        columns = load_columns(path, names)
        figures = measure(*(columns[name] for name in names))
    except WaveformError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: startup.dat in $SIGNOFF_DIR")
    parser.add_argument("--bias", default="v(xdut.nres)")
    args = parser.parse_args(argv)
    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    return report("settle", path, ["time", "v(vin)", "v(vout)", "v(pg)", args.bias], startup_figures)


if __name__ == "__main__":
    sys.exit(main())
