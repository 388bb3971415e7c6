#!/usr/bin/env python3
"""Table of the phase sweep from the log of `signoff sim ... chan --at code=...`: one row a code, failures too."""
import re
import sys

FIGURES = ("dc_rejection_db", "gain_vpa", "offset_mv", "unmod_change_mv", "idd_active_ua")
LINE = re.compile(r"^chan (\S+) code=(\d+)(?:\.0)?: (.*)$")


def rows(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, code, rest = match[1], int(match[2]), match[3]
        values = dict(re.findall(r"(\w+)=([-+\d.eE]+|none)(?:,|$)", rest))
        if all(name in values and values[name] != "none" for name in FIGURES):
            found[corner, code] = [corner, code, *(values[name] for name in FIGURES), "ran"]
        else:
            found[corner, code] = [corner, code, *([""] * len(FIGURES)), "failed: " + rest.replace(",", ";")]
    if not found:
        raise ValueError("no line of a chan run at a code was found")
    return [found[key] for key in sorted(found)]


def main(argv):
    with open(argv[1]) as handle:
        table = rows(handle.read())
    print("corner,code," + ",".join(FIGURES) + ",status")
    for row in table:
        print(",".join(str(value) for value in row))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"phase_sweep: {error}")
