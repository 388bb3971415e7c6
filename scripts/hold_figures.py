#!/usr/bin/env python3
"""Figures of the hold bench: how far the held output moves over the longest hold time."""
import sys

import waves

HOLD = 10e-6
SETTLE = 100e-9
COLUMNS = ["v(vop)", "v(von)", "v(ready)"]


def figures(data, vdd):
    t = data["time"]
    readies = waves.crossings(t, data["v(ready)"], vdd / 2, rising=True)
    if len(readies) != 1:
        raise waves.WaveError(f"{len(readies)} frames ended, not one")
    start = readies[0] + SETTLE
    stop = start + HOLD
    if waves.crossings(t, data["v(ready)"], vdd / 2, rising=False).size or stop > t[-1]:
        raise waves.WaveError("ready did not stay high for the whole hold time")
    differential = data["v(vop)"] - data["v(von)"]
    common = (data["v(vop)"] + data["v(von)"]) / 2
    return {
        "held_mv": 1e3 * waves.at(t, differential, start),
        "hold_droop_mv": 1e3 * abs(waves.at(t, differential, stop) - waves.at(t, differential, start)),
        "hold_cm_drift_mv": 1e3 * abs(waves.at(t, common, stop) - waves.at(t, common, start)),
    }


def main(argv):
    waves.print_run_figures(argv, "hold.dat", COLUMNS, figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"hold_figures: {error}")
