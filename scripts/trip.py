#!/usr/bin/env python3
"""Trip points of Evt_high and Evt_low from a test-pin staircase."""

import math
import sys


class StaircaseError(Exception):
    pass


def read_staircase(path):
    steps = []
    seen = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise StaircaseError(f"{path}:{number}: expected 'difference_mv evt_high evt_low'")
            try:
                difference = float(fields[0])
                high, low = int(fields[1]), int(fields[2])
            except ValueError:
                raise StaircaseError(f"{path}:{number}: not a number: {text}")
            if not math.isfinite(difference):
                raise StaircaseError(f"{path}:{number}: difference is not finite: {fields[0]}")
            if high not in (0, 1) or low not in (0, 1):
                raise StaircaseError(f"{path}:{number}: events must be 0 or 1")
            if high and low:
                raise StaircaseError(f"{path}:{number}: both events set at {difference} mV")
            if difference in seen and seen[difference][1:] != (high, low):
                raise StaircaseError(f"{path}:{number}: {difference} mV read with other events on line {seen[difference][0]}")
            seen.setdefault(difference, (number, high, low))
            steps.append((difference, high, low))
    if len(steps) < 2:
        raise StaircaseError(f"{path}: fewer than two steps")
    return sorted(steps)


def edge(steps, column, rising):
    """Midpoint between the last step that does not flag and the first that does, along the flagging direction."""
    name = "Evt_high" if column == 1 else "Evt_low"
    flagged = [step[0] for step in steps if step[column]]
    quiet = [step[0] for step in steps if not step[column]]
    if not flagged or not quiet:
        raise StaircaseError(f"{name}: the staircase does not cross the trip point")

    # an event wholly on the wrong side points at swapped thresholds or a swapped difference
    if rising:
        wrong_side, last_quiet, first_flagged = max(flagged) < min(quiet), max(quiet), min(flagged)
        overlap = first_flagged <= last_quiet
    else:
        wrong_side, last_quiet, first_flagged = min(flagged) > max(quiet), min(quiet), max(flagged)
        overlap = first_flagged >= last_quiet
    if wrong_side:
        side = "below" if rising else "above"
        raise StaircaseError(f"{name} is set on the steps {side} its quiet ones")
    if overlap:
        raise StaircaseError(f"{name} is not monotonic: set at {first_flagged:g} mV but not at {last_quiet:g} mV")
    return (last_quiet + first_flagged) / 2


def trip_points(steps):
    return edge(steps, 1, True), edge(steps, 2, False)


def main(argv):
    if len(argv) != 2:
        print("usage: trip.py STAIRCASE", file=sys.stderr)
        return 2
    try:
        high, low = trip_points(read_staircase(argv[1]))
    except (OSError, StaircaseError) as error:
        print(f"trip.py: {error}", file=sys.stderr)
        return 1
    print(f"trip_high_mv = {high:.3f}")
    print(f"trip_low_mv = {low:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
