#!/usr/bin/env python3
"""Endpoint gains and DNL of the network bench, from the run's log."""

import math
import os
import re
import sys
from pathlib import Path

CODES = 32
REFERENCE = 16
LSB_DB = 0.5
LINE = re.compile(r"^\s*(mag_db|phase_deg)_(\d+)\s*=\s*(\S+)\s*$")


class PostError(ValueError):
    pass


def parse(text):
    values = {"mag_db": {}, "phase_deg": {}}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, code, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise PostError(f"{kind}_{code}: not a number: {value}") from None
        if not math.isfinite(number):
            raise PostError(f"{kind}_{code}: not finite: {value}")
        if code in values[kind]:
            raise PostError(f"{kind}_{code}: printed twice")
        values[kind][code] = number
    for kind, table in values.items():
        missing = [code for code in range(CODES) if code not in table]
        if missing:
            raise PostError(f"{kind}: no value for codes {missing}")
    return values


def signed_gains(values):
    """Linear gains relative to code 16, negative where the phase is more than 90 degrees away."""
    gains = []
    for code in range(CODES):
        relative_db = values["mag_db"][code] - values["mag_db"][REFERENCE]
        turn = (values["phase_deg"][code] - values["phase_deg"][REFERENCE] + 180) % 360 - 180
        sign = -1.0 if abs(turn) > 90 else 1.0
        gains.append(sign * 10 ** (relative_db / 20))
    return gains


def step_dnl(low, high):
    if (low > 0) != (high > 0):
        # a sign change has no step in dB, so it is taken on the signed linear gains
        return (high - low) / (abs(low) * (10 ** (LSB_DB / 20) - 1)) - 1
    return 20 * math.log10(abs(high) / abs(low)) / LSB_DB - 1


def figures(values):
    gains = signed_gains(values)
    steps = [step_dnl(gains[code], gains[code + 1]) for code in range(CODES - 1)]
    low = values["mag_db"][0] - values["mag_db"][REFERENCE]
    high = values["mag_db"][CODES - 1] - values["mag_db"][REFERENCE]
    if gains[0] < 0:
        low = -abs(low) - 100.0
    if gains[-1] < 0:
        high = -abs(high) - 100.0
    return {"low_db": low, "high_db": high, "dnl_lsb": max(abs(step) for step in steps)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("network_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        result = figures(parse(log.read_text()))
    except (OSError, PostError) as error:
        print(f"network_post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
