"""Role list of ct_integrator's transistors (templates/roles.txt)."""

import re
from pathlib import Path

ROLES = Path(__file__).resolve().parent.parent / "templates" / "roles.txt"
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
INSTANCE = re.compile(r"^x[a-z0-9_]+(\.x[a-z0-9_]+)*\.M[A-Za-z0-9_]+$", re.I)


class RoleError(ValueError):
    pass


def read(path=ROLES):
    """({role: [instance]}, {switch: (level, [instance])}, {role: [instance]}) of the saturated
    transistors, the switches and the triode resistors, in the file's order."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise RoleError(f"{path}: {error.strerror}") from None
    saturated, switches, triode, seen = {}, {}, {}, set()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        kind = fields[0]
        if kind in ("saturated", "triode") and len(fields) >= 3:
            name, instances = fields[1], fields[2:]
        elif kind == "switch" and len(fields) >= 4:
            name, level, instances = fields[1], fields[2], fields[3:]
            if not NAME.match(level):
                raise RoleError(f"{where}: {level!r} is not a parameter name")
        else:
            raise RoleError(f"{where}: unparsed line {line.strip()!r}")
        if not NAME.match(name):
            raise RoleError(f"{where}: {name!r} is not a lower-case name")
        if name in saturated or name in switches or name in triode:
            raise RoleError(f"{where}: {name} is listed twice")
        for instance in instances:
            if not INSTANCE.match(instance):
                raise RoleError(f"{where}: {instance!r} is not an instance path such as xota.Mpa")
            if instance.lower() in seen:
                raise RoleError(f"{where}: {instance} is listed twice")
            seen.add(instance.lower())
        if kind == "saturated":
            saturated[name] = instances
        elif kind == "triode":
            triode[name] = instances
        else:
            switches[name] = (level, instances)
    if not saturated or not switches:
        raise RoleError(f"{path}: no saturated devices or no switches listed")
    return saturated, switches, triode


def stem(instance):
    """The bench's vector stem of an instance, such as xota_mpa."""
    return instance.lower().replace(".", "_")


def column(instance, quantity):
    return f"{stem(instance)}_{quantity}"
