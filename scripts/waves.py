"""Waveforms that ngspice writes with wrdata (wr_singlescale, wr_vecnames), and edges found in them."""
import math
import os

import numpy as np


class WaveError(Exception):
    pass


def read(path, wanted, scale="time"):
    """{name: array} of the columns named in wanted, plus the scale (time or frequency).

    An operating point has no scale of its own, so wrdata heads its one row with some vector's name;
    scale=None accepts that and returns the row without it."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not header or (scale is not None and header[0] != scale):
        raise WaveError(f"{path}: the first line is not a header that starts with '{scale}'")
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path}: a row has another number of columns than the header, or there is none")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if scale is None:
        return {name: table[:, header.index(name, 1)] for name in wanted}
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise WaveError(f"{path}: {scale} goes back")
    # ngspice writes a time point twice where an event of the co-simulation lands on it; the
    # second row is the state after the event, so only the last row of a repeated time is kept
    table = table[np.append(steps > 0, True)]
    return {name: table[:, header.index(name)] for name in [scale, *wanted]}


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, linearly interpolated."""
    above = value > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1] == rising]
    start, stop = value[steps], value[steps + 1]
    return time[steps] + (level - start) / (stop - start) * (time[steps + 1] - time[steps])


def last_crossing(time, value, level, stop=None):
    """Latest time up to stop at which value crosses level in either direction."""
    if stop is not None:
        inside = time <= stop
        time, value = time[inside], value[inside]
    both = np.concatenate((crossings(time, value, level, True), crossings(time, value, level, False)))
    if not both.size:
        raise WaveError(f"the value never crosses {level:.4g}")
    return float(both.max())


def at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def mean(time, value, start, stop):
    """Time average over [start, stop], for unevenly spaced points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the run or empty")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def extremes(time, value, start, stop):
    """(minimum, maximum) over [start, stop], the window's ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the run or empty")
    inside = value[(time > start) & (time < stop)]
    ends = [at(time, value, start), at(time, value, stop)]
    window = np.concatenate((ends, inside))
    return float(window.min()), float(window.max())


def first_after(times, start):
    later = times[times > start]
    if not later.size:
        raise WaveError(f"no edge after {start:.4g} s")
    return float(later[0])


def figure(name, value):
    if not math.isfinite(value):
        raise WaveError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"


def print_run_figures(argv, dat, columns, figures):
    """Reads dat from the run's folder (argv[1], else $SIGNOFF_DIR) and prints figures(data, vdd)."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    data = read(os.path.join(folder, dat), columns)
    for name, value in figures(data, vdd).items():
        print(figure(name, value))
