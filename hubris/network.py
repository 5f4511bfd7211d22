"""Device-level topology of the gain network, shared by the schematic and the layout."""

from dataclasses import dataclass, field
from pathlib import Path

import yaml

SIDES = ("P", "N")
OPPOSITE = {"P": "N", "N": "P"}
CODES = 32


class NetworkError(ValueError):
    pass


@dataclass
class Device:
    name: str
    slot: int
    top: str
    bottom: str


@dataclass
class Block:
    """One row half: p device slots between a top strap and a bottom strap."""

    name: str
    kind: str
    side: str
    top: str
    bottom: str
    devices: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)


@dataclass
class Network:
    p: int
    model: str
    l_um: float
    w_um: float
    rows: list
    chains: dict
    tap_switch: dict
    rz_switch: dict

    @property
    def ring(self):
        """Dummy devices around the array: a full row above and below, one slot at each row end."""
        return 2 * (2 * self.p + 2) + 2 * len(self.rows)

    def blocks(self):
        for row in self.rows:
            for block in row:
                if block is not None:
                    yield block


def series_parts(devices, p):
    """Split a chain of whole devices into odd serpentine lengths of at most p."""
    largest = p if p % 2 else p - 1
    parts = []
    left = devices
    while left > 0:
        take = min(largest, left)
        if take % 2 == 0:
            take -= 1
        parts.append(take)
        left -= take
    return parts


def _unit(name, side, top, bottom, p):
    block = Block(name, "unit", side, top, bottom)
    block.devices = [Device(f"{name}_{slot}", slot, top, bottom) for slot in range(p)]
    return block


def _series(name, side, top, bottom, count, p):
    block = Block(name, "series", side, top, bottom)
    nodes = [top] + [f"{name}_n{index}" for index in range(1, count)] + [bottom]
    for slot in range(count):
        upper, lower = nodes[slot], nodes[slot + 1]
        if slot % 2:
            upper, lower = lower, upper
        block.devices.append(Device(f"{name}_{slot}", slot, upper, lower))
    for slot in range(count, p):
        block.devices.append(Device(f"{name}_{slot}", slot, bottom, bottom))
        block.jumpers.append(slot)
    return block


def _group(name, side, top, bottom, p):
    """Two pairs in series: the current of a whole device is shared two ways.

    Slots 2 and 3 are turned over, so that the middle node is one strap along the bottom pads
    and the block's bottom net leaves through the jumper in slot 4 (top pad to bottom pad).
    """
    if p < 5:
        raise NetworkError("a series-parallel group needs at least 5 slots to a unit")
    middle = f"{name}_mid"
    block = Block(name, "group", side, top, bottom)
    for slot in (0, 1):
        block.devices.append(Device(f"{name}_{slot}", slot, top, middle))
    for slot in (2, 3):
        block.devices.append(Device(f"{name}_{slot}", slot, bottom, middle))
    for slot in range(4, p):
        block.devices.append(Device(f"{name}_{slot}", slot, bottom, bottom))
        block.jumpers.append(slot)
    return block


def _spare(name, p):
    block = Block(name, "spare", "", "VSS", "VSS")
    block.devices = [Device(f"{name}_{slot}", slot, "VSS", "VSS") for slot in range(p)]
    return block


def side_chains(design, side):
    """Blocks of one side in chain order: R_B, then the fixed part of R_A, then the string."""
    p = design["devices_per_unit"]
    other = OPPOSITE[side]
    s = side.lower()

    rb = []
    count = 0
    parts = series_parts(design["rb"]["devices"], p) + [None] * design["rb"]["step_units"]
    for index, part in enumerate(parts):
        top = f"VIN{other}" if index == 0 else f"rb{s}_{index}"
        bottom = f"SUM{side}" if index == len(parts) - 1 else f"rb{s}_{index + 1}"
        name = f"rb{s}{index}"
        rb.append(_unit(name, side, top, bottom, p) if part is None
                  else _series(name, side, top, bottom, part, p))
        count += 1

    fixed = []
    parts = ["group"] * design["fixed"]["devices"] + ["unit"] * design["fixed"]["step_units"]
    for index, kind in enumerate(parts):
        top = f"VIN{side}" if index == 0 else f"fx{s}_{index}"
        bottom = f"t{s}{CODES - 1}" if index == len(parts) - 1 else f"fx{s}_{index + 1}"
        name = f"fx{s}{index}"
        fixed.append(_group(name, side, top, bottom, p) if kind == "group"
                     else _unit(name, side, top, bottom, p))

    string = []
    for step in range(design["string_units"]):
        code = CODES - 1 - step
        string.append(_unit(f"st{s}{code}", side, f"t{s}{code}", f"t{s}{code - 1}", p))
    return {"rb": rb, "fixed": fixed, "string": string}


def build(design, switches):
    """Place both sides' blocks in rows, P on the left in even rows and on the right in odd rows."""
    p = design["devices_per_unit"]
    if design["string_units"] != CODES - 1:
        raise NetworkError(f"the string needs {CODES - 1} step units, got {design['string_units']}")
    chains = {side: side_chains(design, side) for side in SIDES}

    rows = []

    def place(blocks_p, blocks_n):
        for block_p, block_n in zip(blocks_p, blocks_n):
            rows.append([block_p, block_n] if len(rows) % 2 == 0 else [block_n, block_p])

    place(chains["P"]["rb"], chains["N"]["rb"])

    # The fixed part starts in an odd row, so that VINP enters on the right and VINN on the left
    if len(rows) % 2 == 0:
        rows.append([_spare(f"pad{len(rows)}l", p), _spare(f"pad{len(rows)}r", p)])
    place(chains["P"]["fixed"], chains["N"]["fixed"])
    place(chains["P"]["string"], chains["N"]["string"])

    # The last string unit ends at t0, one code below the final boundary
    for side in SIDES:
        last = chains[side]["string"][-1]
        assert last.bottom == f"t{side.lower()}0"

    resistor = design["resistor"]
    return Network(p=p, model=resistor["model"], l_um=resistor["l_um"], w_um=resistor["w_um"],
                   rows=rows, chains=chains, tap_switch=switches["tap_switch"],
                   rz_switch=switches["rz_switch"])


def load(path="design/gain_network.yaml"):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file; run make design")
    try:
        design = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise NetworkError(f"{path}: not YAML: {error}") from error
    for key in ("devices_per_unit", "rb", "fixed", "string_units", "resistor"):
        if not isinstance(design, dict) or key not in design:
            raise NetworkError(f"{path}: missing key {key}")
    return design


def load_switches(path="design/ct_integrator.yaml"):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    values = yaml.safe_load(path.read_text())["gain_network"]
    for key in ("tap_switch", "rz_switch"):
        for item in ("model", "w_um", "l_um", "fingers"):
            if item not in values.get(key, {}):
                raise NetworkError(f"{path}: missing gain_network.{key}.{item}")
    return {key: values[key] for key in ("tap_switch", "rz_switch")}
