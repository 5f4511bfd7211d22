"""Drawn devices of ota_core, chopper_in and int_cap from the seed and the design values."""

import math
from pathlib import Path

from hubris import solver, yamlfile

SEED_PATH = Path("design/ota_seed.yaml")
DESIGN_PATH = Path("design/ct_integrator.yaml")

# Each finger owns half of a 0.29 um diffusion stripe on either side, as in the gm/ID tables.
DIFFUSION_UM = 0.29
GRID_UM = 0.01
MIM_CUT_UM = 0.15


class DrawnError(ValueError):
    """The seed or the design values cannot be drawn."""


def _load(path):
    return yamlfile.read(path, DrawnError)


def _get(tree, dotted, path):
    return yamlfile.lookup(tree, dotted, path, DrawnError)


def _positive(tree, dotted, path):
    value = _get(tree, dotted, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DrawnError(f"{path}: {dotted} is {value!r}, not a positive number")
    return float(value)


def _snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 2)


def mos(model, w_um, l_um, fingers=1):
    """Equal fingers (w is their sum), with the diffusion that the gm/ID tables assume."""
    w_um = _snap(w_um)
    if w_um <= 0 or fingers < 1:
        raise DrawnError(f"{model}: width {w_um} um and {fingers} fingers cannot be drawn")
    area = w_um * DIFFUSION_UM / 2
    return {"model": model, "w": round(w_um * fingers, 2), "l": l_um, "fingers": int(fingers),
            "finger_w": w_um, "ad": round(fingers * area, 4),
            "pd": round(fingers * (w_um + DIFFUSION_UM), 4)}


def resistor(model, w_um, l_um, count=1):
    return {"model": model, "w": w_um, "l": l_um, "count": int(count),
            "ohm": count * solver.device_ohm(w_um, l_um)}


def _seed_device(seed, name, path):
    device = _get(seed, f"devices.{name}", path)
    if not isinstance(device, dict):
        raise DrawnError(f"{path}: devices.{name} is not a mapping")
    fingers = device.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DrawnError(f"{path}: devices.{name}.fingers must be a whole count")
    for key in ("w_um", "l_um", "current_ua"):
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise DrawnError(f"{path}: devices.{name}.{key} is {value!r}")
    return device


def changed(devices, changes, path):
    """The seed's devices with the drawn changes, whose currents must still balance."""
    devices = {name: dict(device) for name, device in devices.items()}
    if not isinstance(changes, dict):
        raise DrawnError(f"{path}: ota.drawn.devices must be a mapping")
    for name, change in changes.items():
        if name not in devices or not isinstance(change, dict):
            raise DrawnError(f"{path}: ota.drawn.devices.{name} changes no seed device")
        finger_um = _finger(devices[name])
        for key, value in change.items():
            if key not in ("current_ua", "l_um", "fingers"):
                raise DrawnError(f"{path}: ota.drawn.devices.{name}.{key} cannot be changed")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise DrawnError(f"{path}: ota.drawn.devices.{name}.{key} is {value!r}")
            if key == "fingers":
                if not isinstance(value, int):
                    raise DrawnError(f"{path}: ota.drawn.devices.{name}.fingers must be a count")
                devices[name]["fingers"] = value
                devices[name]["w_um"] = value * finger_um
            else:
                devices[name][key] = float(value)

    current = {name: devices[name]["current_ua"] for name in devices}
    if not {"pair", "tail", "sink", "ncascode", "pcascode", "top"} <= current.keys():
        return devices
    balances = {
        "tail": (current["tail"], 2 * current["pair"]),
        "sink": (current["sink"], current["pair"] + current["ncascode"]),
        "pcascode": (current["pcascode"], current["ncascode"]),
        "top": (current["top"], current["ncascode"]),
    }
    for name, (have, want) in balances.items():
        if not math.isclose(have, want, rel_tol=1e-9):
            raise DrawnError(f"{name} carries {have:g} uA where the branches need {want:g} uA")
    return devices


def _finger(device):
    return device["w_um"] / device["fingers"]


def _replica(device, current_ua):
    """One finger at the current density of a seed device."""
    density = device["current_ua"] / device["w_um"]
    return mos(device["model"], current_ua / density, device["l_um"])


def _drawn(seed, design, s, d):
    """ota_core's devices: the seed's with the drawn changes."""
    dev = {name: _seed_device(seed, name, s)
           for name in ("pair", "tail", "sink", "ncascode", "pcascode", "top", "cmfb_pair",
                        "cmfb_tail", "chopper_out")}
    changes = _get(design, "ota.drawn.devices", d)
    if not isinstance(changes, dict):
        raise DrawnError(f"{d}: ota.drawn.devices must be a mapping")
    return changed(dev, {name: change for name, change in changes.items()
                         if name != "chopper_in"}, d)


def ota_core(seed_path=SEED_PATH, design_path=DESIGN_PATH):
    seed = _load(seed_path)
    design = _load(design_path)
    s, d = str(seed_path), str(design_path)
    dev = _drawn(seed, design, s, d)
    degeneration = _get(seed, "devices.sink.degeneration", s)
    branch_ua = _positive(design, "ota.drawn.branch_ua", d)
    steered_ua = _positive(design, "ota.drawn.steered_ua", d)
    steered_density = _positive(design, "ota.drawn.steered_density_ua_um", d)
    ibias_ua = _positive(design, "ota.bias.ibias_ua", d)
    shift_model = _get(design, "ota.drawn.level_shift.model", d)
    shift_w = _positive(design, "ota.drawn.level_shift.w_um", d)
    folding_v = _positive(design, "ota.folding_node_v", d)
    top_drop_v = _positive(design, "ota.drawn.top_drop_v", d)
    switch_model = _get(design, "ota.drawn.top_switch.model", d)
    switch_w = _positive(design, "ota.drawn.top_switch.w_um", d)
    switch_l = _positive(design, "ota.drawn.top_switch.l_um", d)
    switch_ohm = _positive(design, "ota.drawn.top_switch.r_on_ohm", d)

    def plain(name):
        device = dev[name]
        return mos(device["model"], _finger(device), device["l_um"], device["fingers"])

    cmfb_tail = dev["cmfb_tail"]
    tail_finger_ua = cmfb_tail["current_ua"] / cmfb_tail["fingers"]
    reference_fingers = ibias_ua / tail_finger_ua
    if abs(reference_fingers - round(reference_fingers)) > 1e-6:
        raise DrawnError(f"IBIAS of {ibias_ua} uA is not a whole number of CMFB tail fingers")

    top = dev["top"]
    fixed_ua = top["current_ua"] - steered_ua
    if fixed_ua <= 0:
        raise DrawnError(f"the CMFB steers {steered_ua} uA of a {top['current_ua']} uA top source")
    fixed_top = dict(top, current_ua=fixed_ua)

    sink = dev["sink"]
    sink_finger_ua = sink["current_ua"] / sink["fingers"]
    sink_l = degeneration["l_um"]

    def drop(volts, current_ua):
        ohm = volts / (current_ua * 1e-6)
        return resistor(shift_model, shift_w, _length(shift_w, ohm))

    # the triode switch takes its share of the top drop, the resistor the rest
    resistor_v = top_drop_v - switch_ohm * branch_ua * 1e-6
    if resistor_v <= 0:
        raise DrawnError(f"the top switch alone drops more than top_drop_v of {top_drop_v} V")

    # each load diode carries one CMFB tail's current at balance
    load_w = cmfb_tail["current_ua"] / steered_density
    return {
        "pair": plain("pair"),
        "tail": plain("tail"),
        "sink": plain("sink"),
        "degeneration": resistor(degeneration["model"], degeneration["w_um"], sink_l),
        "chopper": plain("chopper_out"),
        "ncascode": plain("ncascode"),
        "pcascode": plain("pcascode"),
        "top": plain("top"),
        "steered": mos(top["model"], steered_ua / steered_density, top["l_um"]),
        "sense": plain("cmfb_pair"),
        "load": mos(top["model"], load_w, top["l_um"]),
        "line": mos(cmfb_tail["model"], _finger(cmfb_tail) * branch_ua / tail_finger_ua,
                    cmfb_tail["l_um"]),
        "reference": mos(cmfb_tail["model"], _finger(cmfb_tail), cmfb_tail["l_um"],
                         round(reference_fingers)),
        "tail_replica": _replica(dev["tail"], branch_ua),
        "top_replica": _replica(fixed_top, branch_ua),
        "pcascode_replica": _replica(dev["pcascode"], branch_ua),
        "top_switch": mos(switch_model, switch_w, switch_l),
        "top_drop": drop(resistor_v, branch_ua),
        "sink_push": _replica(dev["tail"], sink_finger_ua),
        "sink_replica": mos(sink["model"], _finger(sink), sink["l_um"]),
        "sink_replica_degeneration": resistor(degeneration["model"], degeneration["w_um"],
                                              sink_l, sink["fingers"]),
        "branch_push": _replica(dev["tail"], branch_ua),
        "ncascode_replica": _replica(dev["ncascode"], branch_ua),
        "fold_drop": drop(folding_v, branch_ua),
    }


def supply_ua(seed_path=SEED_PATH, design_path=DESIGN_PATH):
    """Current from VDD with every branch of ota_core at its design current, IBIAS included."""
    seed = _load(seed_path)
    design = _load(design_path)
    s, d = str(seed_path), str(design_path)
    dev = _drawn(seed, design, s, d)
    branch_ua = _positive(design, "ota.drawn.branch_ua", d)
    sink = dev["sink"]
    cmfb_tail = dev["cmfb_tail"]
    # tail, both top sources with their steered parts, both CMFB loads, IBIAS, the tail,
    # top and PMOS cascode lines, the NMOS cascode line's push and the sink line's push
    return (dev["tail"]["current_ua"] + 2 * dev["top"]["current_ua"]
            + cmfb_tail["count"] * cmfb_tail["current_ua"]
            + _positive(design, "ota.bias.ibias_ua", d) + 4 * branch_ua
            + sink["current_ua"] / sink["fingers"])


def _length(w_um, ohm):
    try:
        return solver.device_length(w_um, ohm)
    except solver.SolverError as error:
        raise DrawnError(str(error)) from None


def chopper_in(seed_path=SEED_PATH, design_path=DESIGN_PATH):
    seed = _load(seed_path)
    design = _load(design_path)
    device = _seed_device(seed, "chopper_in", str(seed_path))
    change = _get(design, "ota.drawn.devices", str(design_path)).get("chopper_in")
    if change:
        device = changed({"chopper_in": device}, {"chopper_in": change},
                         str(design_path))["chopper_in"]
    return {"switch": mos(device["model"], _finger(device), device["l_um"], device["fingers"])}


def int_cap(seed_path=SEED_PATH, design_path=DESIGN_PATH):
    """Square MIM units of both kinds, whose sum on each side is C_int = T1 / R_REF."""
    seed = _load(seed_path)
    design = _load(design_path)
    r_ref = _positive(seed, "network.r_ref_ohm", str(seed_path))
    t1_s = 0.5 / _positive(design, "sample_hz", str(design_path))
    units = _get(design, "int_cap.units", str(design_path))
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DrawnError(f"{design_path}: int_cap.units must be a whole count")
    largest = _positive(design, "int_cap.largest_um", str(design_path))
    density = _positive(design, "int_cap.ff_per_um2", str(design_path)) * 1e-15

    c_int = t1_s / r_ref
    c_unit = c_int / (2 * units)
    side = _snap(math.sqrt(c_unit / density) - MIM_CUT_UM)
    if side > largest:
        raise DrawnError(f"a MIM unit of {side} um is past the largest of {largest} um; "
                         "raise int_cap.units")
    drawn = density * (side + MIM_CUT_UM) ** 2
    return {"units": units, "side": side, "c_unit_pf": drawn * 1e12,
            "c_int_pf": 2 * units * drawn * 1e12}


def bench_values(seed_path=SEED_PATH, design_path=DESIGN_PATH):
    """Values that the testbenches take from the design files, never typed into a deck."""
    seed = _load(seed_path)
    design = _load(design_path)
    s, d = str(seed_path), str(design_path)
    load_pf = sum(_positive(design, f"load.{key}", d)
                  for key in ("next_stage_pf", "plate_pf", "wiring_pf"))
    r_ref = _positive(seed, "network.r_ref_ohm", s)
    pair = _drawn(seed, design, s, d)["pair"]
    return {"r_ref": r_ref,
            "r_dac": r_ref * _positive(design, "dac.r_d_per_r_ref", d),
            "c_load": load_pf * 1e-12,
            "vin_cm": _positive(design, "vin_cm_v", d),
            "vcmo": _positive(design, "vcmo_v", d),
            "v_fold": _positive(design, "ota.folding_node_v", d),
            "ibias": _positive(design, "ota.bias.ibias_ua", d) * 1e-6,
            "i_pair": pair["current_ua"] * 1e-6}


def dac_gain(design_path=DESIGN_PATH):
    """Bench DAC volts per volt of differential output."""
    return _positive(_load(design_path), "dac.bench_gain", str(design_path))
