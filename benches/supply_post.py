#!/usr/bin/env python3
"""Supply current, headroom of the saturated transistors and on-resistance of the switches."""

import math
import os
import sys
import tomllib
from pathlib import Path

import oppoint
import roles

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ct_integrator.toml"
QUANTITIES = ("vds", "vdsat", "vgs", "vth", "id")


class PostError(ValueError):
    pass


def limit(name, bound, config=CONFIG):
    """A row's bound from the sign-off configuration, so that the check and the row agree."""
    try:
        with open(config, "rb") as file:
            table = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PostError(f"{config}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(bound), (int, float)):
        raise PostError(f"{config}: no single row {name} with a {bound}")
    return float(rows[0][bound])


def _point(path):
    try:
        return oppoint.read_point(path)
    except oppoint.OpError as error:
        raise PostError(str(error)) from None


def margins(folder, saturated):
    """{instance: (role, Vds - Vdsat in V, {quantity: value})} of every listed transistor."""
    found = {}
    for role, instances in saturated.items():
        point = _point(Path(folder) / f"saturated_{role}")
        for instance in instances:
            values = {}
            for quantity in QUANTITIES:
                name = roles.column(instance, quantity)
                if name not in point:
                    raise PostError(f"saturated_{role}: no {name}, so {instance} is missing "
                                    "from the operating point")
                values[quantity] = point[name]
            found[instance] = (role, values["vds"] - values["vdsat"], values)
    return found


def worst(found):
    """The instance with the least margin; ties go to the first listed."""
    if not found:
        raise PostError("no saturated transistor to judge")
    return min(found, key=lambda instance: found[instance][1])


def on_resistances(folder, switches):
    """{switch: (ohm at the operating point, design ohm)}"""
    found = {}
    for name, (_, instances) in switches.items():
        point = _point(Path(folder) / f"switch_{name}")
        needed = [f"probe_{name}_gds", f"probe_{name}_fingers",
                  *(roles.column(instance, "gds") for instance in instances)]
        missing = [column for column in needed if column not in point]
        if missing:
            raise PostError(f"switch_{name}: no {', '.join(missing)}")
        conductance = sum(point[roles.column(instance, "gds")] for instance in instances)
        design = point[f"probe_{name}_gds"] * point[f"probe_{name}_fingers"]
        if not conductance > 0 or not design > 0:
            raise PostError(f"switch {name}: a conductance of {conductance:g} S at the operating "
                            f"point and {design:g} S by design")
        found[name] = (1 / conductance, 1 / design)
    return found


def figures(folder, role_path=roles.ROLES, config=CONFIG, problems=None):
    folder = Path(folder)
    try:
        saturated, switches, triode = roles.read(role_path)
    except roles.RoleError as error:
        raise PostError(str(error)) from None
    least_mv = limit("extra_headroom", "min", config)
    greatest_ratio = limit("extra_switch_ron", "max", config)
    notes = [] if problems is None else problems

    point = _point(folder / "oppoint")
    try:
        result, off = oppoint.judge(point, "supply bench")
    except oppoint.OpError as error:
        raise PostError(str(error)) from None
    if "idd" not in point:
        raise PostError(f"{folder / 'oppoint'}: no idd")
    if not point["idd"] > 0:
        raise PostError(f"the supply sources {point['idd']:g} A, not a positive current")
    result = {"idd_ua": point["idd"] * 1e6, **result, "op_off": 1.0 if off else 0.0}
    notes += off

    found = margins(folder, saturated)
    least = worst(found)
    role, margin, _ = found[least]
    result["headroom_mv"] = margin * 1e3
    short = [instance for instance, (_, value, _) in found.items() if value * 1e3 < least_mv]
    result["headroom_short"] = float(len(short))
    notes.append(f"least headroom {margin * 1e3:.1f} mV at {least} ({role.replace('_', ' ')})")
    for instance in short:
        notes.append(f"{instance} has {found[instance][1] * 1e3:.1f} mV of Vds - Vdsat, "
                     f"under {least_mv:g} mV")
    for instance, (_, value, _) in found.items():
        result[f"margin_mv_{roles.stem(instance)}"] = value * 1e3

    for role, instances in triode.items():
        point = _point(folder / f"triode_{role}")
        for instance in instances:
            vds, current = (point.get(roles.column(instance, name)) for name in ("vds", "id"))
            if vds is None or current is None or current == 0:
                raise PostError(f"triode_{role}: no Vds or no current of {instance}")
            result[f"triode_ohm_{roles.stem(instance)}"] = vds / current

    ratios = {}
    for name, (ohm, design) in on_resistances(folder, switches).items():
        ratios[name] = ohm / design
        result[f"ron_ohm_{name}"] = ohm
        result[f"ron_design_ohm_{name}"] = design
    slowest = max(ratios, key=ratios.get)
    result["switch_ron_ratio"] = ratios[slowest]
    over = [name for name, ratio in ratios.items() if ratio > greatest_ratio]
    result["switch_ron_over"] = float(len(over))
    for name in over:
        notes.append(f"switch {name} has {ratios[name]:.3f} times its design on-resistance, "
                     f"over {greatest_ratio:g}")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    notes = []
    try:
        result = figures(folder, problems=notes)
    except PostError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"supply_post: {note}", file=sys.stderr)
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"supply_post: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
