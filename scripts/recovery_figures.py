#!/usr/bin/env python3
"""Figures of the recovery run: the held output of a saturating 255-transfer frame and of the
normal frame after it."""
import sys

import waves

SETTLE = 100e-9
SPAN = 200e-9
COLUMNS = ["v(vop)", "v(von)", "v(ready)"]


def figures(data, vdd):
    t = data["time"]
    readies = waves.crossings(t, data["v(ready)"], vdd / 2, rising=True)
    if len(readies) != 2:
        raise waves.WaveError(f"{len(readies)} frames ended, not two")
    differential = data["v(vop)"] - data["v(von)"]
    common = (data["v(vop)"] + data["v(von)"]) / 2
    held = []
    for ready in readies:
        start, stop = ready + SETTLE, ready + SETTLE + SPAN
        if stop > t[-1]:
            raise waves.WaveError("the run ends before the output of its last frame was held")
        held.append((waves.mean(t, differential, start, stop), waves.mean(t, common, start, stop)))
    return {
        "saturated_out_mv": 1e3 * held[0][0],
        "saturated_cm_mv": 1e3 * held[0][1],
        "after_out_mv": 1e3 * held[1][0],
        "after_cm_mv": 1e3 * held[1][1],
    }


def main(argv):
    waves.print_run_figures(argv, "recovery.dat", COLUMNS, figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"recovery_figures: {error}")
