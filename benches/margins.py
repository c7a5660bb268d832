#!/usr/bin/env python3
"""Loop margins from loop-gain tables"""
import cmath
import math
import os
import sys


def read_table(path):
    """Read frequency, real and imaginary columns as ngspice's wrdata writes them."""
    points = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 3:
                raise ValueError(f"{path}:{number}: expected frequency, real and imaginary parts")
            try:
                frequency, real, imaginary = (float(field) for field in fields[:3])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number")
            points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return points


def phase_margin(points):
    """Phase margin in degrees at the first fall of |T| through 1.

    The phase is taken in (-360, 0], so a loop that has lost its margin never
    reads as a large positive one.
    """
    for index in range(1, len(points)):
        (_, before), (_, after) = points[index - 1], points[index]
        if abs(before) >= 1 > abs(after):
            weight = math.log(abs(before)) / (math.log(abs(before)) - math.log(abs(after)))
            if abs(cmath.phase(after / before)) > math.pi / 2:
                raise ValueError("the phase jumps by more than 90 deg at the crossover")
            gain = before * (after / before) ** weight
            phase = math.degrees(cmath.phase(gain))
            if phase > 0:
                phase -= 360
            return 180 + phase
    raise ValueError("the loop gain never falls through 1 in the sweep")


def main():
    """Print each loop's margin and the worst of each group.

    A group with a table that is missing or unreadable gets no figure, so its
    row fails, and the other groups are still printed.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    groups = {}
    broken = set()
    printed = set()
    for name in sys.argv[1:]:
        group, _, case = name.partition(":")
        groups.setdefault(group, [])
        try:
            margin = phase_margin(read_table(os.path.join(folder, f"loop_{case or group}.data")))
        except (OSError, ValueError) as error:
            print(f"margins: {error}; no figure for pm_{group}_deg", file=sys.stderr)
            broken.add(group)
            continue
        if case and case not in printed:
            print(f"pm_{case}_deg = {margin:.2f}")
            printed.add(case)
        groups[group].append(margin)
    for group, margins in groups.items():
        if group not in broken:
            print(f"pm_{group}_deg = {min(margins):.2f}")
    if len(broken) == len(groups):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
