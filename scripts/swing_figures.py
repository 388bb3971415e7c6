#!/usr/bin/env python3
"""Figures of the swing bench: the differential output span over which the integrator stays linear.

Finite OTA gain makes each transfer lose a share of the output, so a staircase's step falls in
proportion to its level; that leak is linear and sets no range. The range ends where a step
departs by more than 1% of the input step from the straight line that the steps near reset follow,
judged on the mean of three successive steps so that the transient's own spread does not end it."""
import os
import sys

import numpy as np

import waves

TOLERANCE = 0.01
NEAR_RESET = 0.2
SMOOTH = 3
SETTLE = 2e-9
COLUMNS = ["v(vop)", "v(von)", "v(phi2)"]


def leak_line(levels, steps):
    """Input step and leak per volt from the steps that start within NEAR_RESET of zero."""
    near = np.abs(levels) <= NEAR_RESET
    if np.count_nonzero(near) < 6:
        raise waves.WaveError(f"{np.count_nonzero(near)} steps near reset, too few for the line")
    slope, step = np.polyfit(levels[near], steps[near], 1)
    return step, slope


def edge(levels, step, slope):
    """Last level of a staircase before a step leaves the line by more than the tolerance."""
    departure = np.diff(levels) - (step + slope * np.abs(levels[:-1]))
    smooth = np.convolve(departure, np.ones(SMOOTH) / SMOOTH, mode="valid")
    outside = np.abs(smooth) > TOLERANCE * step
    # each mean stands for the middle step of its three
    centre = levels[SMOOTH // 2:SMOOTH // 2 + smooth.size]
    outside &= np.abs(centre) > NEAR_RESET
    if not outside.any():
        raise waves.WaveError("the staircase never left the line, so the range is not found")
    return centre[np.flatnonzero(outside)[0]]


def figures(data, vdd, split):
    t = data["time"]
    ends = waves.crossings(t, data["v(phi2)"], vdd / 2, rising=False)
    differential = data["v(vop)"] - data["v(von)"]
    levels = np.array([waves.at(t, differential, end + SETTLE) for end in ends])
    rising, falling = levels[ends < split], levels[ends > split]
    if rising.size < 3 or falling.size < 3:
        raise waves.WaveError("a staircase has fewer than three transfers")
    up, down = np.diff(rising)[1:], np.diff(falling)[1:]
    if np.median(up) <= 0 or np.median(down) >= 0:
        raise waves.WaveError("the first staircase does not rise or the second does not fall")

    # steps as magnitudes against the level's magnitude, both staircases on one line
    starts = np.abs(np.concatenate((rising[1:-1], falling[1:-1])))
    step, slope = leak_line(starts, np.abs(np.concatenate((up, down))))
    top = edge(rising[1:], step, slope)
    bottom = -edge(-falling[1:], step, slope)
    return {
        "swing_top_v": top,
        "swing_bottom_v": bottom,
        "linear_range_v": top - bottom,
        "swing_step_mv": 1e3 * step,
        "swing_leak_pct_per_v": -100 * slope / step,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read(os.path.join(folder, "swing.dat"), COLUMNS)
    for name, value in figures(data, vdd, split=11e-6).items():
        print(waves.figure(name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"swing_figures: {error}")
