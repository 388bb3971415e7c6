#!/usr/bin/env python3
"""Figures of the wake bench: time from each sleep release until the bias and the output common mode
(its mean over one clock period) have settled, the worst of the two wake-ups, and the gain of the
first frames."""
import sys

import numpy as np

import waves

MEAN_LIGHT = 1e-6
BIAS_SHARE = 0.02
COMMON_MODE_BAND = 0.01
# the output common mode is judged as its mean over one clock period, so that the integrator's own
# switching edges, spikes of a nanosecond or so at every phase change, are not read as its level
CLOCK_PERIOD = 50e-9
GRID_STEP = 0.1e-9
# vbp and vbpc are judged by their drive below VDDA, the rest by their level above VSS
FROM_GROUND = ["v(xchan.vbn)", "v(xchan.vbnc)", "v(xchan.vcg)", "v(xchan.vbk)", "v(xchan.vcm)"]
FROM_SUPPLY = ["v(xchan.vbp)", "v(xchan.vbpc)"]
COLUMNS = ["v(vop)", "v(von)", "v(ready)", "v(sleep)", "v(vdda)", "v(xchan.rt)", "v(xchan.phi2)", *FROM_GROUND, *FROM_SUPPLY]


def settled_after(time, value, band, start, end):
    """Last time in [start, end] at which value lies outside final +- band, final being its value at end."""
    final = waves.at(time, value, end)
    window = (time >= start) & (time <= end)
    outside = np.flatnonzero(np.abs(value[window] - final) > band(final))
    return float(time[window][outside[-1]]) if outside.size else start


def clock_mean(time, value, period=CLOCK_PERIOD, step=GRID_STEP):
    """(grid, mean of value over one clock period centred on each grid point)."""
    grid = np.arange(time[0], time[-1], step)
    width = int(round(period / step))
    if grid.size <= width:
        raise waves.WaveError("the run is shorter than one clock period")
    return grid, np.convolve(np.interp(grid, time, value), np.ones(width) / width, mode="same")


def wake_times(data, vdd):
    t = data["time"]
    releases = waves.crossings(t, data["v(sleep)"], vdd / 2, rising=False)
    readies = waves.crossings(t, data["v(ready)"], vdd / 2, rising=True)
    if len(releases) != 2 or len(readies) != 2:
        raise waves.WaveError(f"{len(releases)} releases and {len(readies)} frames ended, not two of each")
    common = clock_mean(t, (data["v(vop)"] + data["v(von)"]) / 2)
    times = []
    for release, ready in zip(releases, readies):
        if not release < ready:
            raise waves.WaveError(f"the frame after the release at {release:.4g} s ended before it")
        signals = [(t, data[name], lambda final: BIAS_SHARE * abs(final)) for name in FROM_GROUND]
        signals += [(t, data["v(vdda)"] - data[name], lambda final: BIAS_SHARE * abs(final)) for name in FROM_SUPPLY]
        signals.append((*common, lambda final: COMMON_MODE_BAND))
        times.append(max(settled_after(when, value, band, release, ready) for when, value, band in signals) - release)
    return times


def frame_changes(data, vdd):
    t = data["time"]
    differential = data["v(vop)"] - data["v(von)"]
    resets = waves.crossings(t, data["v(xchan.rt)"], vdd / 2, rising=False)
    readies = waves.crossings(t, data["v(ready)"], vdd / 2, rising=True)
    transfers = waves.crossings(t, data["v(xchan.phi2)"], vdd / 2, rising=True)
    if len(resets) != 2:
        raise waves.WaveError(f"{len(resets)} resets, not two")
    changes = []
    for reset, ready in zip(resets, readies):
        first = waves.first_after(transfers, reset)
        if not first < ready:
            raise waves.WaveError(f"the frame reset at {reset:.4g} s has no transfer")
        changes.append(waves.at(t, differential, ready + 100e-9) - waves.at(t, differential, first - 1e-9))
    return changes


def figures(data, vdd):
    times = wake_times(data, vdd)
    dark, modulated = frame_changes(data, vdd)
    return {
        "wake_ns": 1e9 * max(times),
        "wake_dark_ns": 1e9 * times[0],
        "wake_mod_ns": 1e9 * times[1],
        "first_gain_vpa": (modulated - dark) / MEAN_LIGHT,
        "first_offset_mv": 1e3 * dark,
    }


def main(argv):
    waves.print_run_figures(argv, "wake.dat", COLUMNS, figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"wake_figures: {error}")
