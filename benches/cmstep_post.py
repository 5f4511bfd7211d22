#!/usr/bin/env python3
"""Common-mode recovery of the cmstep bench after its outputs are released from a step."""

import math
import os
import sys
from pathlib import Path

import oppoint

RZ = ("rzhigh", "rzlow")
DIRECTIONS = {"1": "up", "-1": "down"}
# the hold switches' vt in benches/cmstep.sp, half way down ctl's 1 V edge
SWITCH_VT = 0.5
BAND = 0.02
# a run must sit in the band for this last share of its record
SETTLED_SHARE = 0.2
# greatest spread of the RZ-low resting level over the same share, a tenth of the band
REST_SPREAD_V = 1e-4
COLUMNS = ("time", "cm", "v(ctl)", "v(hold)")


class PostError(ValueError):
    pass


def read_record(path, columns=COLUMNS):
    """{column: values} of a transient wrdata file with vector names and one time scale."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    if not lines:
        raise PostError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise PostError(f"{path}: no column {', '.join(missing)} in {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise PostError(f"{path}: a column repeats in {lines[0].strip()!r}")

    record = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PostError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: not finite: {line.strip()!r}")
        for name, value in zip(names, values):
            record[name].append(value)
    times = record["time"]
    if len(times) < 2:
        raise PostError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError(f"{path}: time does not rise")
    return record


def settled_share(times):
    """Time after which a record must have settled."""
    return times[-1] - SETTLED_SHARE * (times[-1] - times[0])


def resting_level(record, where):
    """Last common mode of a record with the switches open, once it is steady."""
    times, cm = record["time"], record["cm"]
    tail = [value for t, value in zip(times, cm) if t >= settled_share(times)]
    if max(tail) - min(tail) > REST_SPREAD_V:
        raise PostError(f"{where}: the resting common mode moves by {(max(tail) - min(tail)) * 1e3:.3g} mV "
                        f"over the last {SETTLED_SHARE:.0%} of the record")
    return cm[-1]


def release_time(record, where):
    """Time at which ctl first falls through the switches' vt, and the point before it."""
    times, control = record["time"], record["v(ctl)"]
    for index in range(len(times) - 1):
        if control[index] > SWITCH_VT >= control[index + 1]:
            share = (control[index] - SWITCH_VT) / (control[index] - control[index + 1])
            return times[index] + share * (times[index + 1] - times[index]), index
    raise PostError(f"{where}: the outputs are never released (ctl never falls through {SWITCH_VT} V)")


def recovery(record, rest, where):
    """(recovery time, applied step) in seconds and volts.

    The step is the common mode at the release less the resting one. The recovery is
    the time from the release until the common mode stays within 2% of the step from
    its resting value, up to the end of the record.
    """
    times, cm = record["time"], record["cm"]
    released, index = release_time(record, where)
    # the last point before the switches open, as the outputs start to move at once
    held = cm[index]
    step = held - rest
    band = BAND * abs(step)
    hold = record["v(hold)"][index]
    # a switch that did not hold would leave a step of about nothing, and so a tiny band
    if step == 0 or abs(held - hold) > band:
        raise PostError(f"{where}: the outputs were at {held:.4f} V at the release, "
                        f"not at the hold level {hold:.4f} V")

    after = [(released, held)] + [(t, value) for t, value in zip(times, cm) if t > released]
    outside = [number for number, (_, value) in enumerate(after) if abs(value - rest) >= band]
    last = outside[-1]
    if last == len(after) - 1:
        raise PostError(f"{where}: the common mode is {after[-1][1] - rest:+.4g} V from rest at "
                        f"the end of the record, outside the band of {band * 1e3:.3g} mV")
    (t_out, v_out), (t_in, v_in) = after[last], after[last + 1]
    deviation_out, deviation_in = abs(v_out - rest), abs(v_in - rest)
    share = (deviation_out - band) / (deviation_out - deviation_in)
    settled = t_out + share * (t_in - t_out)
    limit = settled_share(times)
    if settled > limit:
        raise PostError(f"{where}: the common mode enters the band for good at {settled * 1e9:.1f} ns, "
                        f"in the last {SETTLED_SHARE:.0%} of the record (after {limit * 1e9:.1f} ns)")
    return settled - released, step


def greatest(figures, names):
    return max(figures[name] for name in names)


def figures(folder):
    folder = Path(folder)
    try:
        point = oppoint.read_point(folder / "oppoint")
        result, problems = oppoint.judge(point, "cmstep bench")
    except oppoint.OpError as error:
        raise PostError(str(error)) from None
    path = folder / "rest_rzlow"
    rests = {"rzhigh": point["out_cm"],
             "rzlow": resting_level(read_record(path, ("time", "cm")), str(path))}

    for label in RZ:
        result[f"rest_v_{label}"] = rests[label]
        for sign, direction in DIRECTIONS.items():
            path = folder / f"step_{label}_{sign}"
            recovered, step = recovery(read_record(path), rests[label], str(path))
            result[f"recovery_ns_{label}_{direction}"] = recovered * 1e9
            result[f"step_mv_{label}_{direction}"] = step * 1e3

    for label in RZ:
        result[f"recovery_ns_{label}"] = greatest(
            result, [f"recovery_ns_{label}_{direction}" for direction in DIRECTIONS.values()])
    result["recovery_ns"] = greatest(
        result, [f"recovery_ns_{label}" for label in RZ])
    # An operating point that is off is a failed row of its own rather than a void run,
    # because signoff counts a void run as no catch of a planted fault.
    result["op_off"] = 1.0 if problems else 0.0
    for problem in problems:
        print(f"cmstep_post: {problem}", file=sys.stderr)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmstep_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = figures(folder)
    except PostError as error:
        print(f"cmstep_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
