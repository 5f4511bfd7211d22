"""Operating-point check of the closed-loop benches: output common mode and pair current.

A folded cascode can settle with its pair cut off and its outputs at a rail, and a loop or
noise figure read there looks like a weak circuit rather than an error.
"""

import math
from pathlib import Path

CM_TOLERANCE_V = 0.1
PAIR_TOLERANCE = 0.2


class OpError(ValueError):
    pass


def read_point(path, repeats=()):
    """{column: value} of a one-row wrdata file with vector names.

    A column in repeats may come twice with one value, as the scale does in a noise plot.
    """
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise OpError(f"{path}: {error.strerror}") from None
    if len(lines) != 2:
        raise OpError(f"{path}: {len(lines)} lines, expected a header and one row")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise OpError(f"{path}: {len(names)} names and {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise OpError(f"{path}: not a number in {lines[1].strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise OpError(f"{path}: not finite: {lines[1].strip()!r}")
    point = {}
    for name, value in zip(names, values):
        if name in point and (name not in repeats or point[name] != value):
            raise OpError(f"{path}: column {name} repeats")
        point[name] = value
    return point


def judge(point, where, cm="out_cm", reference="v(vcmo)", pairs=("pair_a", "pair_b"),
          design="v(pair_design)"):
    """Figures of one operating point and what is off there; raises OpError on an incomplete point."""
    needed = [cm, reference, design, *pairs]
    missing = [name for name in needed if name not in point]
    if missing:
        raise OpError(f"{where}: no {', '.join(missing)} at the operating point")
    if point[design] <= 0:
        raise OpError(f"{where}: the pair's design current is {point[design]:g} A")

    problems = []
    offset = point[cm] - point[reference]
    if abs(offset) > CM_TOLERANCE_V:
        problems.append(f"output common mode {point[cm]:.4f} V is {offset:+.4f} V from VCMO")
    currents = {}
    for name in pairs:
        # the sign of a device's drain current follows its type
        current = abs(point[name])
        currents[name] = current
        error = current / point[design] - 1
        if abs(error) > PAIR_TOLERANCE:
            problems.append(f"{name} carries {current * 1e6:.2f} uA, {error:+.1%} from its "
                            f"design {point[design] * 1e6:.2f} uA")
    figures = {"out_cm_v": point[cm], **{f"{name}_ua": value * 1e6 for name, value in currents.items()}}
    if problems:
        return figures, [f"{where}: the operating point is off, maybe latched: {'; '.join(problems)}"]
    return figures, []


def check(point, where, **names):
    """Figures of one operating point; raises OpError when it is off or incomplete."""
    figures, problems = judge(point, where, **names)
    if problems:
        raise OpError(problems[0])
    return figures
