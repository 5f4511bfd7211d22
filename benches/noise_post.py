#!/usr/bin/env python3
"""Input-referred noise of the noise bench at 10 kHz, with each device group's share."""

import math
import os
import re
import sys
from pathlib import Path

import oppoint

# Per-device vectors of ngspice's noise plot. A MOS reads onoise.m.PATH with its
# parts as PATH.id, PATH.1overf and so on; a resistor reads onoise_r.PATH with
# PATH_thermal and PATH_1overf.
DEVICE = re.compile(r"^onoise[._]([mr])\.(x.+)$")
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
SUM_TOLERANCE = 1e-3

# (figure, kind, pattern of the device's path) for the top cell xdut and the bench DAC xdac
GROUPS = (
    ("network", "r", r"xdut\.xnet\..*"),
    ("switches", "m", r"xdut\.xnet\..*"),
    ("chopper_in", "m", r"xdut\.xchop\..*"),
    ("pair", "m", r"xdut\.xota\.xmp[ab]\..*"),
    ("sinks", "m", r"xdut\.xota\.xms[ab]\..*"),
    ("degeneration", "r", r"xdut\.xota\.xrs[ab]_\d+\..*"),
    ("cascodes", "m", r"xdut\.xota\.xm[nq][ab]\..*"),
    ("chopper_out", "m", r"xdut\.xota\.xmc(aa|bb|ab|ba)\..*"),
    ("top", "m", r"xdut\.xota\.xm[tu][ab]\..*"),
    ("cmfb_bias", "m", r"xdut\.xota\.xm(d\w+|ref|l\w+|r\w+|tail|psk|pnc)\..*"),
    ("cmfb_bias", "r", r"xdut\.xota\.xr(sk|pc|nc)_\d+\..*"),
    ("dac", "r", r"xdac\.rd[pn]"),
)


class PostError(ValueError):
    pass


def read_noise(path):
    """{vector: density} of a one-frequency wrdata file of a noise plot."""
    point = _point(path)
    frequency = point.get("frequency")
    if frequency is None:
        raise PostError(f"{path}: no frequency column")
    for name in (TOTAL, INPUT):
        if name not in point:
            raise PostError(f"{path}: no {name}")
    return frequency, point


def _point(path):
    try:
        return oppoint.read_point(path, repeats=("frequency",))
    except oppoint.OpError as error:
        raise PostError(str(error)) from None


def devices(point):
    """{(kind, path): output density} of every device, without its parts."""
    names = [name for name in point if DEVICE.match(name)]
    known = set(names)
    found = {}
    for name in names:
        # a part is its device's name followed by a separator and a word
        if any(name[:cut] in known for cut in range(len("onoise_r.x"), len(name))
               if name[cut] in "._"):
            continue
        match = DEVICE.match(name)
        found[(match[1], match[2])] = point[name]
    return found


def group(found):
    """{group: summed output power} of the devices; every device falls in exactly one group."""
    powers = {}
    for (kind, path), density in found.items():
        chosen = [figure for figure, rule_kind, pattern in GROUPS
                  if rule_kind == kind and re.fullmatch(pattern, path)]
        if len(set(chosen)) != 1:
            raise PostError(f"{kind} {path} falls in {len(set(chosen))} groups, not one")
        powers[chosen[0]] = powers.get(chosen[0], 0.0) + density ** 2
    return powers


def figures(folder):
    folder = Path(folder)
    try:
        point = oppoint.read_point(folder / "oppoint")
        result, problems = oppoint.judge(point, "noise bench")
    except oppoint.OpError as error:
        raise PostError(str(error)) from None
    # An operating point that is off is a failed row of its own rather than a void run,
    # because signoff counts a void run as no catch of a planted fault.
    result["op_off"] = 1.0 if problems else 0.0
    for problem in problems:
        print(f"noise_post: {problem}", file=sys.stderr)
    if "r_dac" not in point:
        raise PostError(f"{folder / 'oppoint'}: no r_dac")
    result["r_dac_ohm"] = abs(point["r_dac"])

    gain = _point(folder / "gain")
    if "gain" not in gain or gain["gain"] <= 0:
        raise PostError(f"{folder / 'gain'}: no positive closed-loop gain")
    closed = gain["gain"]
    result["gain_10k"] = closed

    for stem, figure in (("noise_row", "vn_10k_nv"), ("noise_dac", "dac_vn_10k_nv")):
        frequency, point = read_noise(folder / stem)
        if frequency != gain["frequency"]:
            raise PostError(f"{stem} is at {frequency:g} Hz and the gain at {gain['frequency']:g} Hz")
        found = devices(point)
        if not found:
            raise PostError(f"{folder / stem}: no device contributions")
        total = point[TOTAL]
        summed = math.sqrt(sum(density ** 2 for density in found.values()))
        if abs(summed / total - 1) > SUM_TOLERANCE:
            raise PostError(f"{stem}: the devices sum to {summed:.4g} V/rtHz of {total:.4g}")
        # ngspice refers by the same gain; the two must agree
        if abs(point[INPUT] * closed / total - 1) > SUM_TOLERANCE:
            raise PostError(f"{stem}: ngspice's input noise {point[INPUT]:.4g} disagrees with "
                            f"{total:.4g} / {closed:.4g}")
        result[figure] = total / closed * 1e9
        powers = group(found)
        if stem == "noise_row":
            if powers.get("dac", 0.0) > 0:
                raise PostError("noise_row: R_D is noisy in the row's run")
            for name in dict.fromkeys(label for label, _, _ in GROUPS):
                if name in powers and name != "dac":
                    result[f"vn_{name}_nv"] = math.sqrt(powers[name]) / closed * 1e9
        elif powers.get("dac", 0.0) <= 0:
            raise PostError("noise_dac: R_D gave no noise with its noise on")
        else:
            result["vn_dac_nv"] = math.sqrt(powers["dac"]) / closed * 1e9
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = figures(folder)
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
