#!/usr/bin/env python3
"""Figures of the chan bench from its waveforms: rejection, gain, offset, active current."""
import math
import sys

import waves

Q = 1.602176634e-19
MEAN_LIGHT = 1e-6
SETTLE_HOLD = 100e-9
KINDS = ("dark", "unmod", "mod")
COLUMNS = ["v(vop)", "v(von)", "v(ready)", "v(xchan.rt)", "v(xchan.phi2)", "i(vdda)", "i(vddd)"]


def frames(data, vdd):
    """(start, end) of each frame: just before its first transfer, and after ready rises."""
    t = data["time"]
    resets = waves.crossings(t, data["v(xchan.rt)"], vdd / 2, rising=False)
    readies = waves.crossings(t, data["v(ready)"], vdd / 2, rising=True)
    if len(resets) != len(KINDS) or len(readies) != len(KINDS):
        raise waves.WaveError(f"{len(resets)} resets and {len(readies)} frames ended, not {len(KINDS)} of each")
    transfers = waves.crossings(t, data["v(xchan.phi2)"], vdd / 2, rising=True)
    spans = []
    for reset, ready in zip(resets, readies):
        first = waves.first_after(transfers, reset)
        if not reset < first < ready:
            raise waves.WaveError(f"the frame reset at {reset:.4g} s has no transfer before ready at {ready:.4g} s")
        spans.append((first - 1e-9, ready + SETTLE_HOLD))
    return spans


def figures(data, vdd):
    t = data["time"]
    differential = data["v(vop)"] - data["v(von)"]
    spans = frames(data, vdd)
    change = {kind: waves.at(t, differential, end) - waves.at(t, differential, start)
              for kind, (start, end) in zip(KINDS, spans)}
    signal = change["mod"] - change["dark"]
    residue = change["unmod"] - change["dark"]
    if residue == 0 or signal == 0:
        raise waves.WaveError("a frame's change equals the dark frame's exactly, so the ratio is undefined")
    start, end = spans[1]
    supply = -(data["i(vdda)"] + data["i(vddd)"])
    return {
        "dc_rejection_db": 20 * math.log10(abs(signal / residue)),
        "gain_vpa": signal / MEAN_LIGHT,
        "offset_mv": 1e3 * change["dark"],
        "unmod_change_mv": 1e3 * residue,
        "mod_out_mv": 1e3 * waves.at(t, differential, spans[2][1]),
        "idd_active_ua": 1e6 * waves.mean(t, supply, start, end - SETTLE_HOLD),
        "shot_noise_pa_rthz": 1e12 * math.sqrt(2 * Q * MEAN_LIGHT),
    }


def main(argv):
    waves.print_run_figures(argv, "chan.dat", COLUMNS, figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"chan_figures: {error}")
