#!/usr/bin/env python3
"""Output, power good and power-on reset through a slow supply ramp or a supply dip."""

import argparse
import os
import sys

import numpy as np

from settle import PG_FLOOR, VOUT_TARGET, VOUT_WINDOW, WaveformError, last_entry, logic_high, report

NAMES = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.por_n)"]


def first_time(time, condition):
    hits = np.flatnonzero(condition)
    return None if hits.size == 0 else float(time[hits[0]])


def at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def common_figures(time, vin, vout, pg, por):
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    vout_end = float(np.mean(vout[tail]))
    return {
        "vout_end": vout_end,
        "vout_returns": int(abs(vout_end - VOUT_TARGET) <= VOUT_WINDOW
                            and last_entry(time, np.abs(vout - VOUT_TARGET) <= VOUT_WINDOW) is not None),
        "pg_early": int(np.any(logic_high(pg, vin) & (vout < PG_FLOOR))),
    }


def ramp_figures(time, vin, vout, pg, por):
    figures = common_figures(time, vin, vout, pg, por)
    events = {
        "por_rise": last_entry(time, logic_high(por, vin)),
        "pg_rise": last_entry(time, logic_high(pg, vin)),
        "vout_ready": last_entry(time, np.abs(vout - VOUT_TARGET) <= VOUT_WINDOW),
    }
    for name, moment in events.items():
        if moment is None:
            continue
        figures[f"{name}_us"] = moment * 1e6
        figures[f"vin_at_{name}"] = at(time, vin, moment)
        if name == "por_rise":
            figures["vout_at_por_rise"] = at(time, vout, moment)
    return figures


def dip_edges(time, vin):
    """Start and end of the dip, where vin crosses halfway between its top and the dip."""
    top = int(np.argmax(vin >= 0.99 * np.max(vin)))
    low = float(np.min(vin[top:]))
    high = float(np.max(vin))
    if high - low < 0.05:
        raise WaveformError("vin has no dip")
    half = 0.5 * (high + low)
    start = first_time(time[top:], vin[top:] < half)
    after = time > start
    end = first_time(time[after], vin[after] > half)
    if end is None:
        raise WaveformError("vin does not come back from its dip")
    return start, end


def dip_figures(time, vin, vout, pg, por):
    figures = common_figures(time, vin, vout, pg, por)
    start, end = dip_edges(time, vin)
    before = (time >= start - 5e-6) & (time < start)
    during = time >= start
    after = time >= end
    figures["dip_start_us"] = start * 1e6
    figures["dip_end_us"] = end * 1e6
    figures["vout_before"] = float(np.mean(vout[before]))
    figures["vout_min"] = float(np.min(vout[during]))
    figures["vout_peak_after"] = float(np.max(vout[after]))

    pg_low = ~logic_high(pg, vin)
    por_low = ~logic_high(por, vin)
    figures["pg_fell"] = int(np.any(pg_low[during]))
    figures["por_fell"] = int(np.any(por_low[during]))
    figures["por_min"] = float(np.min(por[during]))
    if figures["pg_fell"]:
        figures["pg_fall_us"] = (first_time(time[during], pg_low[during]) - start) * 1e6
    if figures["por_fell"]:
        figures["por_fall_us"] = (first_time(time[during], por_low[during]) - start) * 1e6

    recovered = last_entry(time[after], np.abs(vout[after] - VOUT_TARGET) <= VOUT_WINDOW)
    if recovered is not None:
        figures["recovery_us"] = (recovered - end) * 1e6
    pg_back = last_entry(time[after], logic_high(pg[after], vin[after]))
    if pg_back is not None:
        figures["pg_back_us"] = (pg_back - end) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("event", choices=["ramp", "dip"])
    parser.add_argument("waveform", nargs="?", help="default: EVENT.dat in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.event}.dat")
    measure = ramp_figures if args.event == "ramp" else dip_figures
    return report("supply_events", path, NAMES, measure)


if __name__ == "__main__":
    sys.exit(main())
