"""Hand seed of ota_core from the design values and the gm/ID tables."""

import argparse
import concurrent.futures
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from hubris import gmid, ngspice, solver, yamlfile
from hubris.gmid import GmidError, Tables
from hubris.loop import Loop, LoopError, crossing
from hubris.spec import SpecError, load_spec

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE_CODE = 16
LOOP_STATES = ("code_0", "code_16", "code_31", "open")
ROWS = ("dc_gain", "ugbw", "phase_margin", "noise_10k", "supply_current")
SIZING_CORNER = "tt"

DESIGN_PATH = Path("design/ct_integrator.yaml")
OUTPUT_PATH = Path("design/ota_seed.yaml")
STUDY_PATH = Path("doc/studies/ota_seed.md")
PROBE_FOLDER = Path("build/seed")

TABLE_DEVICE = {model: name for name, model in gmid.DEVICES.items()}


class SeedError(ValueError):
    """The design file, the tables or the probes cannot seed the OTA."""


# Network and noise

def noise_gain(g_a, g_b, g_d):
    """Input-referred gain of a noise voltage at the OTA input (or in series with SW1)."""
    if not g_a > g_b:
        raise SeedError(f"R_A conductance {g_a:.4g} S is not above R_B's {g_b:.4g} S")
    return (g_a + g_b + g_d) / (g_a - g_b)


def network_noise(g_a, g_b, temp_c):
    """Differential input noise of both sides' R_A and R_B, V/rtHz."""
    kt4 = 4 * BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(2 * kt4 * (g_a + g_b)) / (g_a - g_b)


def series_noise(ohm, temp_c):
    """Differential noise of a resistance in series on each side, V/rtHz."""
    return math.sqrt(2 * 4 * BOLTZMANN * (temp_c + KELVIN) * ohm)


def degenerated_noise(gm, noise_v, r_ohm, temp_c):
    """Drain current noise of a source-degenerated device, A/rtHz."""
    loop = 1 + gm * r_ohm
    device = gm * noise_v / loop
    resistor = math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) / r_ohm) * gm * r_ohm / loop
    return math.hypot(device, resistor)


# OTA

def output_resistance(pair_gds, sink_gm, sink_gds, r_s, r_switch, ncas_gm, ncas_gds,
                      pcas_gm, pcas_gds, top_gds):
    """Folded-cascode output resistance, NMOS side in parallel with PMOS side."""
    sink = (1 + sink_gm * r_s) / sink_gds + r_s
    node = 1 / (1 / sink + pair_gds) + r_switch
    down = 1 / ncas_gds + (1 + ncas_gm / ncas_gds) * node
    up = 1 / pcas_gds + (1 + pcas_gm / pcas_gds) / top_gds
    return 1 / (1 / down + 1 / up)


def fold_pole_hz(ncas_gm, r_switch, c_fold, c_source):
    """Folding node's pole from its open-circuit time constants.

    The folding node sees the output chopper's switch in series with the cascode's 1/gm,
    and the cascode's source sees 1/gm alone.
    """
    tau = (r_switch + 1 / ncas_gm) * c_fold + c_source / ncas_gm
    return 1 / (2 * math.pi * tau)


def degeneration_length(w_um, ohm):
    """Length of one xhigh_po device of this width nearest to ohm, on a 0.01 um grid."""
    try:
        return solver.device_length(w_um, ohm, longest_um=1000.0)
    except solver.SolverError as error:
        raise SeedError(str(error)) from None


# Rows

def worst(values, sense):
    """(corner, value) of the least value for a 'min' row, the greatest for a 'max' row."""
    if not values:
        raise SeedError("no corners to pick a worst from")
    if sense == "min":
        return min(values.items(), key=lambda item: item[1])
    if sense == "max":
        return max(values.items(), key=lambda item: item[1])
    raise SeedError(f"row sense {sense!r} is neither min nor max")


def misses(figures, limits):
    """Every (row, corner, figure, limit) past its limit. figures: row -> corner -> value."""
    found = []
    for row, (sense, limit) in limits.items():
        if row not in figures:
            raise SeedError(f"no predicted figure for row {row}")
        for corner, value in figures[row].items():
            if not math.isfinite(value) or (value < limit if sense == "min" else value > limit):
                found.append((row, corner, value, limit))
    return found


def headroom_misses(devices, headroom_v):
    """Every device whose Vds is below Vdsat plus the headroom."""
    return [(name, vds, vdsat) for name, (vds, vdsat) in devices.items()
            if vds < vdsat + headroom_v]


def row_limits(spec):
    limits = {}
    for name in ROWS:
        try:
            row = spec.row(name)
        except StopIteration:
            raise SeedError(f"the specification has no row {name}") from None
        if row.min is not None:
            limits[name] = ("min", row.min)
        else:
            limits[name] = ("max", row.max)
    return limits


# Design file

def _load_yaml(path):
    return yamlfile.read(path, SeedError)


def _get(tree, dotted, path):
    return yamlfile.lookup(tree, dotted, path, SeedError)


def _number(tree, dotted, path, positive=True):
    value = _get(tree, dotted, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SeedError(f"{path}: {dotted} must be a number, not {value!r}")
    if positive and not value > 0:
        raise SeedError(f"{path}: {dotted} must be positive, not {value!r}")
    return float(value)


def _numbers(tree, dotted, path):
    values = _get(tree, dotted, path)
    if not isinstance(values, list) or not values:
        raise SeedError(f"{path}: {dotted} must be a non-empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SeedError(f"{path}: {dotted} holds {value!r}, not a positive number")
    return values


@dataclass(frozen=True)
class Pick:
    model: str
    l_um: float
    gm_id: float

    @property
    def device(self):
        if self.model not in TABLE_DEVICE:
            raise SeedError(f"{self.model} has no gm/ID table")
        return TABLE_DEVICE[self.model]


@dataclass(frozen=True)
class Switch:
    model: str
    w_um: float
    l_um: float
    fingers: int


@dataclass(frozen=True)
class Design:
    path: str
    supply_v: float
    vin_cm_v: float
    vcmo_v: float
    t1_s: float
    load_f: float
    r_d_per_r_ref: float
    folding_v: float
    degeneration_v: float
    top_node_v: float
    headroom_v: float
    search: dict
    picks: dict
    degeneration: dict
    switches: dict
    tap: Switch
    rz: Switch
    ibias_ua: float
    branches_ua: tuple
    cmfb_tails_ua: tuple


PICKS = ("tail", "ncascode", "pcascode", "top", "cmfb_pair", "cmfb_load", "cmfb_tail")


def load_design(path=DESIGN_PATH):
    path = str(path)
    tree = _load_yaml(path)

    def switch(dotted):
        fingers = _get(tree, f"{dotted}.fingers", path)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SeedError(f"{path}: {dotted}.fingers must be a whole count")
        return Switch(model=_get(tree, f"{dotted}.model", path),
                      w_um=_number(tree, f"{dotted}.w_um", path),
                      l_um=_number(tree, f"{dotted}.l_um", path), fingers=fingers)

    picks = {name: Pick(model=_get(tree, f"ota.devices.{name}.model", path),
                        l_um=_number(tree, f"ota.devices.{name}.l_um", path),
                        gm_id=_number(tree, f"ota.devices.{name}.gm_id", path))
             for name in PICKS}
    picks["sink"] = _get(tree, "ota.devices.sink.model", path)
    search = {key: _numbers(tree, f"ota.search.{key}", path)
              for key in ("devices_per_unit", "pair_l_um", "pair_area_um2", "pair_ua",
                          "cascode_ua", "sink_l_um", "sink_gm_id")}
    for p in search["devices_per_unit"]:
        if not isinstance(p, int):
            raise SeedError(f"{path}: ota.search.devices_per_unit holds {p!r}, not a count")
    load = sum(_number(tree, f"load.{key}", path, positive=False)
               for key in ("next_stage_pf", "plate_pf", "wiring_pf"))

    return Design(
        path=path,
        supply_v=_number(tree, "supply_v", path),
        vin_cm_v=_number(tree, "vin_cm_v", path),
        vcmo_v=_number(tree, "vcmo_v", path),
        t1_s=0.5 / _number(tree, "sample_hz", path),
        load_f=load * 1e-12,
        r_d_per_r_ref=_number(tree, "dac.r_d_per_r_ref", path),
        folding_v=_number(tree, "ota.folding_node_v", path),
        degeneration_v=_number(tree, "ota.degeneration_v", path),
        top_node_v=_number(tree, "ota.top_node_v", path),
        headroom_v=_number(tree, "ota.headroom_v", path),
        search=search,
        picks=picks,
        degeneration={"model": _get(tree, "ota.degeneration.model", path),
                      "w_um": _number(tree, "ota.degeneration.w_um", path)},
        switches={name: switch(f"ota.switches.{name}") for name in ("chopper_in", "chopper_out")},
        tap=switch("gain_network.tap_switch"),
        rz=switch("gain_network.rz_switch"),
        ibias_ua=_number(tree, "ota.bias.ibias_ua", path),
        branches_ua=tuple(_numbers(tree, "ota.bias.branches_ua", path)),
        cmfb_tails_ua=tuple(_numbers(tree, "ota.bias.cmfb_tails_ua", path)),
    )


# Switch probes

PROBED = {"tap": 0.40, "rz": 0.40, "chopper_in": 0.40, "chopper_out": None}


def probe_deck(design, corner):
    """On-resistance and capacitance of one finger of each switch at one corner."""
    lines = [f"Switch fingers at {corner.name}",
             f".include {gmid.correction_path()}",
             f".lib {gmid.models_path()} {corner.process}",
             f".temp {corner.temp_c}",
             f"vgate on 0 dc {design.supply_v}",
             "voff off 0 dc 0"]
    switches = {"tap": design.tap, "rz": design.rz, **design.switches}
    for name, switch in switches.items():
        level = PROBED[name] if PROBED[name] is not None else design.folding_v
        finger = switch.w_um / switch.fingers
        lines += [
            f"* {name}",
            f"vlow_{name} low_{name} 0 dc {level - 0.005}",
            f"vhigh_{name} high_{name} 0 dc {level + 0.005}",
            f"x_{name} high_{name} on low_{name} 0 {switch.model} w={finger:g} l={switch.l_um:g}",
            f"vcap_{name} cap_{name} 0 dc {level} ac 1",
            f"xcap_{name} cap_{name} on cap_{name} 0 {switch.model} w={finger:g} "
            f"l={switch.l_um:g}",
            f"vjunction_{name} junction_{name} 0 dc {level} ac 1",
            f"xjunction_{name} junction_{name} off junction_{name} 0 {switch.model} "
            f"w={finger:g} l={switch.l_um:g}",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for name in switches:
        lines += [f"let current = i(vhigh_{name})", f"echo r_{name} $&current >> figures.txt"]
    lines.append("ac lin 1 1e6 1e6")
    for name in switches:
        lines += [f"let c_on = abs(imag(i(vcap_{name}))) / (2 * pi * 1e6)",
                  f"let c_off = abs(imag(i(vjunction_{name}))) / (2 * pi * 1e6)",
                  f"echo c_on_{name} $&c_on >> figures.txt",
                  f"echo c_off_{name} $&c_off >> figures.txt"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_probe(text, design, where):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise SeedError(f"{where}:{number}: unparsed line {line!r}") from None
        if len(fields) != 2 or not math.isfinite(value):
            raise SeedError(f"{where}:{number}: unparsed line {line!r}")
        figures[name] = value

    switches = {"tap": design.tap, "rz": design.rz, **design.switches}
    out = {}
    for name, switch in switches.items():
        for key in (f"r_{name}", f"c_on_{name}", f"c_off_{name}"):
            if key not in figures:
                raise SeedError(f"{where}: no {key}")
        current = abs(figures[f"r_{name}"])
        if not current > 0:
            raise SeedError(f"{where}: {name} finger carries no current")
        out[name] = {"ohm": 0.01 / current / switch.fingers,
                     "c_on": figures[f"c_on_{name}"] * switch.fingers,
                     "c_off": figures[f"c_off_{name}"] * switch.fingers}
    return out


def probe_switches(design, corners, folder=PROBE_FOLDER):
    found = {}
    for corner in corners:
        run = Path(folder) / f"switches_{corner.name}"
        figures = run / "figures.txt"
        figures.unlink(missing_ok=True)
        try:
            ngspice.run(run, "switches.sp", probe_deck(design, corner))
        except (ngspice.NgspiceError, GmidError) as error:
            raise SeedError(str(error)) from None
        if not figures.exists():
            raise SeedError(f"{run}: ngspice wrote no figures.txt")
        found[corner.name] = parse_probe(figures.read_text(), design, figures)
    return found


# Sizing

@dataclass
class Device:
    name: str
    model: str
    l_um: float
    fingers: int
    current_a: float
    count: int = 1
    role: str = ""

    @property
    def w_um(self):
        return self.fingers * gmid.WIDTH_UM

    @property
    def device(self):
        return TABLE_DEVICE[self.model]


def _fingers(width_um):
    return max(1, math.ceil(width_um / gmid.WIDTH_UM - 1e-9))


def size_by_gm_id(tables, name, pick, current_a, vds, count=1, role=""):
    point = tables.point(pick.device, SIZING_CORNER, pick.l_um, vds, gm_id=pick.gm_id,
                         width_um=gmid.WIDTH_UM)
    return Device(name, pick.model, pick.l_um, _fingers(current_a / point.density),
                  current_a, count, role)


def look(tables, device, corner, vds):
    """A device at its fixed width and current; Vds is held inside the table's grid."""
    low, high = gmid.VDS_V[0], gmid.VDS_V[-1]
    return tables.point(device.device, corner, device.l_um, min(max(vds, low), high),
                        density=device.current_a / device.w_um, width_um=device.w_um)


@dataclass
class Network:
    p: int
    solution: object

    @property
    def r_ref(self):
        return self.solution.r_ref_ohm

    def resistances(self, code, tap_ohm):
        s = self.solution
        r_unit = s.r_unit_ohm
        r_a = s.code_units[code] * r_unit + tap_ohm + s.wire.ra_ohm[code]
        r_b = s.rb_units * r_unit + s.wire.rb_ohm
        return r_a, r_b


def _solve(task):
    design_path, p = task
    base = solver.load_design(design_path)
    from hubris.layout.gain_network import wire_model

    target = base.r_ref_ohm * base.p_choices[0] / p
    try:
        return p, solver.solve(target, base.geometry, [p], base.tap_ohm, base.rz_ohm,
                               wire_model, base.r_ref_tolerance), None
    except solver.SolverError as error:
        return p, None, str(error)


def solve_networks(design_path, choices, workers=None):
    """The solver's counts for each p, at R_REF scaled from the design's by p."""
    tasks = [(str(design_path), p) for p in choices]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_solve, tasks))
    networks = {}
    for p, solution, error in results:
        if error:
            raise SeedError(f"p = {p}: {error}")
        networks[p] = Network(p, solution)
    return networks


@dataclass
class Candidate:
    p: int
    pair_l_um: float
    pair_area_um2: float
    pair_a: float
    cascode_a: float
    sink: object = None
    devices: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    refused: str = ""
    r_s: float = 0.0
    choice: dict = field(default_factory=dict)


def size(design, tables, pair_l_um, pair_area_um2, pair_a, cascode_a, sink_pick):
    """Every device of one candidate, sized at tt."""
    picks = design.picks
    sink_a = pair_a + cascode_a
    r_s = design.degeneration_v / sink_a
    sink_vds = design.folding_v - design.degeneration_v
    out_v = design.vcmo_v
    devices = {
        "pair": Device("pair", gmid.DEVICES["pfet"], pair_l_um,
                       _fingers(pair_area_um2 / pair_l_um), pair_a, 2, "input pair"),
        "tail": size_by_gm_id(tables, "tail", picks["tail"], 2 * pair_a, 0.3, 1, "tail source"),
        "sink": size_by_gm_id(tables, "sink", sink_pick, sink_a, sink_vds, 2,
                              "folding sink"),
        "ncascode": size_by_gm_id(tables, "ncascode", picks["ncascode"], cascode_a,
                                  out_v - design.folding_v, 2, "NMOS cascode"),
        "pcascode": size_by_gm_id(tables, "pcascode", picks["pcascode"], cascode_a,
                                  design.top_node_v - out_v, 2, "PMOS cascode"),
        "top": size_by_gm_id(tables, "top", picks["top"], cascode_a,
                             design.supply_v - design.top_node_v, 2, "top source"),
    }
    tails = design.cmfb_tails_ua
    devices["cmfb_pair"] = size_by_gm_id(tables, "cmfb_pair", picks["cmfb_pair"],
                                         tails[0] * 1e-6 / 2, 0.5, 2 * len(tails),
                                         "CMFB difference pair")
    devices["cmfb_load"] = size_by_gm_id(tables, "cmfb_load", picks["cmfb_load"],
                                         tails[0] * 1e-6, 0.9, len(tails), "CMFB load diode")
    devices["cmfb_tail"] = size_by_gm_id(tables, "cmfb_tail", picks["cmfb_tail"],
                                         tails[0] * 1e-6, 0.3, len(tails), "CMFB tail")
    return devices, r_s


def evaluate(design, tables, network, probes, corner, devices, r_s):
    """Predicted figures of one candidate at one corner."""
    t = corner.temp_c
    switches = probes[corner.name]
    pair, sink = devices["pair"], devices["sink"]

    # operating points, pair first for the tail node
    pair_point = look(tables, pair, corner.name, gmid.VDS_V[-1])
    tail_node = design.vin_cm_v + pair_point.vgs
    pair_vds = tail_node - design.folding_v
    pair_point = look(tables, pair, corner.name, pair_vds)
    tail_node = design.vin_cm_v + pair_point.vgs
    pair_vds = tail_node - design.folding_v
    tail_vds = design.supply_v - tail_node
    sink_vds = design.folding_v - sink.current_a * r_s
    out_v = design.vcmo_v

    points = {
        "pair": (pair_vds, pair_point),
        "tail": (tail_vds, look(tables, devices["tail"], corner.name, tail_vds)),
        "sink": (sink_vds, look(tables, sink, corner.name, sink_vds)),
        "ncascode": (out_v - design.folding_v,
                     look(tables, devices["ncascode"], corner.name, out_v - design.folding_v)),
        "pcascode": (design.top_node_v - out_v,
                     look(tables, devices["pcascode"], corner.name,
                          design.top_node_v - out_v)),
        "top": (design.supply_v - design.top_node_v,
                look(tables, devices["top"], corner.name, design.supply_v - design.top_node_v)),
    }
    # CMFB: the load diodes steer part of each top source, so their Vsg is their own
    load_vsg = look(tables, devices["cmfb_load"], corner.name, 0.9).vgs
    load_vsg = look(tables, devices["cmfb_load"], corner.name, load_vsg).vgs
    points["cmfb_load"] = (load_vsg, look(tables, devices["cmfb_load"], corner.name, load_vsg))
    cmfb_source = out_v - look(tables, devices["cmfb_pair"], corner.name, 0.5).vgs
    cmfb_vds = design.supply_v - load_vsg - cmfb_source
    points["cmfb_pair"] = (cmfb_vds, look(tables, devices["cmfb_pair"], corner.name, cmfb_vds))
    points["cmfb_tail"] = (cmfb_source, look(tables, devices["cmfb_tail"], corner.name,
                                              cmfb_source))
    headroom = {name: (vds, point.vdsat) for name, (vds, point) in points.items()}

    # loop states
    p_pair = points["pair"][1]
    ncas, pcas = points["ncascode"][1], points["pcascode"][1]
    chop_in, chop_out, rz = switches["chopper_in"], switches["chopper_out"], switches["rz"]
    c_int = design.t1_s / network.r_ref
    c_load = design.load_f + ncas.cdd + pcas.cdd + points["cmfb_pair"][1].cgg
    c_s = p_pair.cgg + chop_in["c_on"] + chop_in["c_off"] + rz["c_on"]
    c_fold = p_pair.cdd + points["sink"][1].cdd + chop_out["c_on"] / 2 + chop_out["c_off"]
    c_source = ncas.cgg + chop_out["c_on"] / 2 + chop_out["c_off"]
    fold_hz = fold_pole_hz(ncas.gm, chop_out["ohm"], c_fold, c_source)

    g_d = 1 / (design.r_d_per_r_ref * network.r_ref)
    r_common = rz["ohm"] + network.solution.wire.common_ohm
    loops = {}
    for state in LOOP_STATES:
        if state == "open":
            g_par, extra = 0.0, rz["c_off"] - rz["c_on"]
        else:
            r_a, r_b = network.resistances(int(state.split("_")[1]), switches["tap"]["ohm"])
            g_par = 1 / (r_common + 1 / (1 / r_a + 1 / r_b + g_d))
            extra = 0.0
        loop = Loop(gm=p_pair.gm, g_par=g_par, c_s=c_s + extra, c_int=c_int,
                    c_load=c_load, fold_hz=fold_hz)
        try:
            found = crossing(loop)
            loops[state] = {"loop": loop, "ugbw_hz": found.f_hz, "pm_deg": found.pm_deg}
        except LoopError as error:
            loops[state] = {"loop": loop, "ugbw_hz": 0.0, "pm_deg": -math.inf,
                            "error": str(error)}

    # DC gain of the OTA
    s_point = points["sink"][1]
    dc_gain_db = 20 * math.log10(p_pair.gm * output_resistance(
        p_pair.gds, s_point.gm, s_point.gds, r_s, chop_out["ohm"], ncas.gm, ncas.gds,
        pcas.gm, pcas.gds, points["top"][1].gds))

    # noise at 10 kHz, code 16
    r_a, r_b = network.resistances(REFERENCE_CODE, switches["tap"]["ohm"])
    gain = noise_gain(1 / r_a, 1 / r_b, g_d)
    sink_i = degenerated_noise(s_point.gm, s_point.noise_10k, r_s, t)
    top_point = points["top"][1]
    top_i = top_point.gm * top_point.noise_10k
    pair_v = math.sqrt(2) * p_pair.noise_10k
    sinks_v = math.sqrt(2) * sink_i / p_pair.gm
    tops_v = math.sqrt(2) * top_i / p_pair.gm
    ota_v = math.sqrt(pair_v ** 2 + sinks_v ** 2 + tops_v ** 2)
    sw1_v = series_noise(rz["ohm"] + network.solution.wire.common_ohm, t)
    chopper_v = series_noise(chop_in["ohm"], t)
    switch_v = math.hypot(sw1_v, chopper_v)
    net_v = network_noise(1 / r_a, 1 / r_b, t)
    total = math.sqrt(net_v ** 2 + (gain * ota_v) ** 2 + (gain * switch_v) ** 2)
    dac_v = math.sqrt(2 * 4 * BOLTZMANN * (t + KELVIN) * g_d) / (1 / r_a - 1 / r_b)

    supply_ua = (devices["tail"].current_a * 1e6 + 2 * devices["top"].current_a * 1e6
                 + design.ibias_ua + sum(design.branches_ua) + sum(design.cmfb_tails_ua))

    lowest_ugbw = min(state["ugbw_hz"] for state in loops.values())
    lowest_pm = min(state["pm_deg"] for state in loops.values())
    return {
        "headroom": headroom,
        "loops": loops,
        "fold_hz": fold_hz,
        "c_s": c_s, "c_int": c_int, "c_load": c_load,
        "noise": {"network": net_v, "pair": pair_v, "sinks": sinks_v, "tops": tops_v,
                  "ota": ota_v, "ota_referred": gain * ota_v, "sw1": sw1_v,
                  "chopper_in": chopper_v, "switches_referred": gain * switch_v,
                  "total": total, "dac": dac_v, "gain": gain},
        "rows": {"dc_gain": dc_gain_db, "ugbw": lowest_ugbw / 1e6,
                 "phase_margin": lowest_pm, "noise_10k": total * 1e9,
                 "supply_current": supply_ua},
    }


def shortfall(missed):
    """Sum of relative distances past the limits, for ranking candidates that miss."""
    total = 0.0
    for row, _, value, limit in missed:
        if not math.isfinite(value):
            total += 1e3
        else:
            total += abs(value - limit) / abs(limit)
    return total


def rank(candidate):
    """Headroom first, then the rows that size the OTA, then the lowest worst-corner noise.

    The pair is sized for bandwidth and the noise row takes what results, so a candidate
    that misses only noise ranks ahead of one that buys noise with bandwidth.
    """
    worst_noise = max(candidate.figures["noise_10k"].values())
    supply = max(candidate.figures["supply_current"].values())
    headroom = sum(len(c["headroom_misses"]) for c in candidate.corners.values())
    sizing = [miss for miss in candidate.missed if miss[0] != "noise_10k"]
    return (headroom, round(shortfall(sizing), 9), worst_noise, supply)


CHOICE_KEYS = ("p", "pair_l_um", "pair_area_um2", "pair_ua", "cascode_ua", "sink_l_um",
               "sink_gm_id")


def assess(design, tables, networks, probes, corners, limits, choice):
    """One candidate, sized at tt and evaluated at every corner."""
    sink = Pick(design.picks["sink"], choice["sink_l_um"], choice["sink_gm_id"])
    candidate = Candidate(choice["p"], choice["pair_l_um"], choice["pair_area_um2"],
                          choice["pair_ua"] * 1e-6, choice["cascode_ua"] * 1e-6, sink)
    candidate.choice = dict(choice)
    try:
        devices, r_s = size(design, tables, candidate.pair_l_um, candidate.pair_area_um2,
                            candidate.pair_a, candidate.cascode_a, sink)
        candidate.devices = devices
        candidate.r_s = r_s
        for corner in corners:
            result = evaluate(design, tables, networks[candidate.p], probes, corner, devices,
                              r_s)
            result["headroom_misses"] = headroom_misses(result["headroom"], design.headroom_v)
            candidate.corners[corner.name] = result
    except GmidError as error:
        candidate.refused = str(error)
        return candidate
    candidate.figures = {row: {name: result["rows"][row]
                               for name, result in candidate.corners.items()}
                         for row in ROWS}
    candidate.missed = misses(candidate.figures, limits)
    return candidate


def search(design, tables, networks, probes, corners, limits):
    """Every candidate of the search grid."""
    grid = design.search
    keys = ("devices_per_unit",) + CHOICE_KEYS[1:]
    return [assess(design, tables, networks, probes, corners, limits,
                   dict(zip(CHOICE_KEYS, values)))
            for values in itertools.product(*(grid[key] for key in keys))]


def choose(candidates):
    usable = [c for c in candidates if not c.refused]
    if not usable:
        reasons = sorted({c.refused for c in candidates})[:3]
        raise SeedError("every candidate falls outside the tables: " + "; ".join(reasons))
    return min(usable, key=rank)


# Output

def _round(value, digits=4):
    return float(f"{value:.{digits}g}")


def lowest_noise(candidates):
    """The candidate with the lowest worst-corner noise, whatever else it misses."""
    usable = [c for c in candidates if not c.refused]
    return min(usable, key=lambda c: max(c.figures["noise_10k"].values()))


def seed_data(design, networks, best, corners, tables_hash, limits, searched, quietest):
    network = networks[best.p]
    solution = network.solution
    devices = {}
    for name, device in best.devices.items():
        devices[name] = {"model": device.model, "w_um": _round(device.w_um, 6),
                         "l_um": device.l_um, "fingers": device.fingers,
                         "current_ua": _round(device.current_a * 1e6), "count": device.count,
                         "role": device.role}
    l_um = degeneration_length(design.degeneration["w_um"], best.r_s)
    devices["sink"]["degeneration"] = {
        "model": design.degeneration["model"], "w_um": design.degeneration["w_um"],
        "l_um": l_um, "ohm": _round(best.r_s),
        "drawn_ohm": _round(solver.device_ohm(design.degeneration["w_um"], l_um))}
    for name, switch in design.switches.items():
        devices[name] = {"model": switch.model, "w_um": switch.w_um, "l_um": switch.l_um,
                         "fingers": switch.fingers, "current_ua": 0.0,
                         "count": 4, "role": "chopper switch"}

    per_corner = {}
    for corner in corners:
        result = best.corners[corner.name]
        noise = result["noise"]
        per_corner[corner.name] = {
            "dc_gain_db": _round(result["rows"]["dc_gain"]),
            "ugbw_mhz": _round(result["rows"]["ugbw"]),
            "pm_deg": _round(result["rows"]["phase_margin"]),
            "loop": {state: {"ugbw_mhz": _round(value["ugbw_hz"] / 1e6),
                             "pm_deg": _round(value["pm_deg"]),
                             "plateau": _round(value["loop"].plateau),
                             "gm_s": _round(value["loop"].gm),
                             "g_par_s": _round(value["loop"].g_par),
                             "c_s_f": _round(value["loop"].c_s),
                             "c_int_f": _round(value["loop"].c_int),
                             "c_load_f": _round(value["loop"].c_load),
                             "fold_hz": _round(value["loop"].fold_hz)}
                     for state, value in result["loops"].items()},
            "gbw_mhz": _round(result["loops"]["open"]["loop"].gbw_hz / 1e6),
            "noise_10k_nv": {key: _round(value * 1e9) for key, value in noise.items()
                             if key != "gain"},
            "noise_gain": _round(noise["gain"]),
            "supply_ua": _round(result["rows"]["supply_current"]),
            "headroom": {name: {"vds_v": _round(vds, 3), "vdsat_v": _round(vdsat, 3)}
                         for name, (vds, vdsat) in result["headroom"].items()},
        }

    missed = [{"row": row, "corner": corner, "figure": _round(value), "limit": limit}
              for row, corner, value, limit in best.missed]
    headroom = [{"device": name, "corner": corner, "vds_v": _round(vds, 3),
                 "vdsat_v": _round(vdsat, 3)}
                for corner, result in best.corners.items()
                for name, vds, vdsat in result["headroom_misses"]]
    quiet_corner, quiet_noise = worst(quietest.figures["noise_10k"], "max")
    return {
        "tables_hash": tables_hash,
        "choice": best.choice,
        "network": {"p": best.p, "r_ref_ohm": _round(network.r_ref, 6),
                    "rb_units": solution.rb_units, "fixed_units": solution.fixed_units,
                    "c_int_pf": _round(design.t1_s / network.r_ref * 1e12),
                    "r_d_ohm": _round(design.r_d_per_r_ref * network.r_ref, 6)},
        "devices": devices,
        "corners": per_corner,
        "limits": {row: {sense: limit} for row, (sense, limit) in limits.items()},
        "closes_all": not best.missed and not headroom,
        "misses": missed,
        "headroom_misses": headroom,
        "searched": searched,
        "quietest": {"choice": quietest.choice,
                     "worst_noise_nv": _round(quiet_noise), "worst_corner": quiet_corner,
                     "misses": [{"row": row, "corner": corner, "figure": _round(value),
                                 "limit": limit}
                                for row, corner, value, limit in quietest.missed],
                     "headroom_misses": sum(len(c["headroom_misses"])
                                            for c in quietest.corners.values())},
    }


def write_seed(data, path, design_path):
    header = (f"# Generated by hubris.seed from {Path(design_path).as_posix()} and the gm/ID "
              f"tables {data['tables_hash']} (make seed). Do not edit.\n"
              "# A prediction from hand analysis, never a sign-off.\n")
    body = yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=100)
    Path(path).write_text(header + body, encoding="utf-8")


def study_text(data, corners):
    names = [c.name for c in corners]
    net = data["network"]
    sizing_misses = data["headroom_misses"] or [m for m in data["misses"]
                                                if m["row"] != "noise_10k"]
    lines = [
        "# OTA seed",
        "",
        "<!-- Generated by hubris.seed (make seed) from design/ct_integrator.yaml and the "
        f"gm/ID tables {data['tables_hash']}. Do not edit. -->",
        "",
        f"The seed takes p = {net['p']} (R_REF = {net['r_ref_ohm']:.0f} ohm, "
        f"C_int = {net['c_int_pf']:.2f} pF) and the pair below, chosen from "
        f"{data['searched']} candidates as the lowest worst-corner noise at 10 kHz among those "
        + ("that close every other row and headroom check. " if not sizing_misses else
           "nearest to closing the other rows and headroom checks. ")
        + "These are predictions from the gm/ID tables and the "
        "hand formulas of hubris/seed.py, not simulations of the OTA.",
        "",
        "Each device is looked up in the tables at its own width, current and Vds. The switch "
        "resistances and capacitances come from single-finger ngspice probes at each corner, "
        "and the network's resistances from the unit-resistor solver at nominal value. The "
        "loop is the half circuit of hubris/loop.py, with the folding node's pole from the "
        "open-circuit time constants of the folding node and the cascode's source. A few "
        "terms are left out on purpose: body effect (the tables tie the body to the source, "
        "so the NMOS cascodes' gmb is missing, which is pessimistic), the cascodes' own noise, "
        "the CMFB's and the tail's noise (common mode only), and the pair's Vds above 0.9 V, "
        "where it is looked up at 0.9 V.",
        "",
        "| device | model | W (um) | L (um) | fingers | current (uA) | count |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, device in data["devices"].items():
        lines.append(f"| {name} | {device['model']} | {device['w_um']:g} | {device['l_um']:g} "
                     f"| {device['fingers']} | {device['current_ua']:g} | {device['count']} |")
    degeneration = data["devices"]["sink"]["degeneration"]
    lines += ["", f"Each sink has {degeneration['ohm']:.0f} ohm of source degeneration, one "
              f"{degeneration['model']} of l = {degeneration['l_um']:g} um "
              f"({degeneration['drawn_ohm']:.0f} ohm at tt).", "",
              "## Noise at 10 kHz, code 16", "",
              "Contributions in nV/rtHz at the input. The OTA and switch lines are multiplied "
              "by the noise gain, and the DAC's own resistor noise is reported beside the "
              "total, not in it.", "",
              "| contribution | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    rows = [("network", "network"), ("input pair, at the OTA input", "pair"),
            ("folding sinks with degeneration, at the OTA input", "sinks"),
            ("top sources, at the OTA input", "tops"),
            ("OTA total, times the noise gain", "ota_referred"),
            ("SW1 and its wiring, at the OTA input", "sw1"),
            ("input chopper, at the OTA input", "chopper_in"),
            ("SW1 and input chopper, times the noise gain", "switches_referred"),
            ("total", "total"), ("DAC resistors (beside the row)", "dac")]
    def row(label, cell):
        return f"| {label} | " + " | ".join(cell(data["corners"][n]) for n in names) + " |"

    for label, key in rows:
        lines.append(row(label, lambda c: f"{c['noise_10k_nv'][key]:.2f}"))
    lines.append(row("noise gain", lambda c: f"{c['noise_gain']:.3f}"))

    lines += ["", "## Loop, DC gain and supply", "",
              "The loop crossing and phase margin of each state are read at the one falling "
              "0 dB crossing above 1 MHz.", "",
              "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for figure, key in (("crossing (MHz)", "ugbw_mhz"), ("phase margin (deg)", "pm_deg")):
        for state in LOOP_STATES:
            label = "SW1 open" if state == "open" else state.replace("_", " ") + ", SW1 closed"
            lines.append(row(f"{figure}, {label}", lambda c: f"{c['loop'][state][key]:.1f}"))
    lines += [
        row("plateau at code 31", lambda c: f"{c['loop']['code_31']['plateau']:.2f}"),
        row("folding pole (MHz)", lambda c: f"{c['loop']['open']['fold_hz'] / 1e6:.0f}"),
        row("DC gain (dB)", lambda c: f"{c['dc_gain_db']:.1f}"),
        row("supply current (uA)", lambda c: f"{c['supply_ua']:.0f}"),
    ]

    lines += ["", "## Headroom", "",
              "Vds against Vdsat in volts, with at least "
              "the headroom of design/ct_integrator.yaml (ota.headroom_v) between them.", "",
              "| device | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for name in data["corners"][names[0]]["headroom"]:
        lines.append(row(name, lambda c: f"{c['headroom'][name]['vds_v']:.2f} / "
                                         f"{c['headroom'][name]['vdsat_v']:.2f}"))

    quiet = data["quietest"]
    choice = quiet["choice"]
    others = sorted({f"{m['row']} at {m['corner']}" for m in quiet["misses"]
                     if m["row"] != "noise_10k"})
    lines += ["", "## Misses", "",
              f"Over all {data['searched']} candidates the lowest worst-corner noise is "
              f"{quiet['worst_noise_nv']:.2f} nV/rtHz (at {quiet['worst_corner']}), with "
              f"p = {choice['p']}, a pair of {choice['pair_area_um2']:g} um2 at L = "
              f"{choice['pair_l_um']:g} um and {choice['pair_ua']:g} uA, and "
              f"{choice['cascode_ua']:g} uA in each cascode. "
              + (f"That candidate misses {', '.join(others)}." if others else
                 "That candidate misses no other row.")
              + (f" It has {quiet['headroom_misses']} headroom misses."
                 if quiet["headroom_misses"] else ""), ""]
    if data["closes_all"]:
        lines.append("The seed closes every row and headroom check at every corner.")
    else:
        lines.append("These rows and corners miss in the seed's prediction:")
        lines.append("")
        for miss in data["misses"]:
            lines.append(f"- {miss['row']} at {miss['corner']}: {miss['figure']:g} "
                         f"against {miss['limit']:g}")
        for miss in data["headroom_misses"]:
            lines.append(f"- headroom of {miss['device']} at {miss['corner']}: Vds "
                         f"{miss['vds_v']:g} V against Vdsat {miss['vdsat_v']:g} V")
    return "\n".join(lines) + "\n"


def run(design_path=DESIGN_PATH, tables_folder=gmid.OUTPUT, output=OUTPUT_PATH,
        study=STUDY_PATH, probe_folder=PROBE_FOLDER):
    design = load_design(design_path)
    try:
        spec = load_spec()
        tables = Tables(tables_folder)
        digest = gmid.tables_hash(tables_folder)
    except (SpecError, GmidError) as error:
        raise SeedError(str(error)) from None
    limits = row_limits(spec)
    corners = spec.corners
    for corner in corners:
        for device in gmid.DEVICES:
            if not tables.lengths(device, corner.name):
                raise SeedError(f"{tables_folder}: no {device} table at {corner.name}")

    probes = probe_switches(design, corners, probe_folder)
    networks = solve_networks(design_path, design.search["devices_per_unit"])
    candidates = search(design, tables, networks, probes, corners, limits)
    best = choose(candidates)
    data = seed_data(design, networks, best, corners, digest, limits, len(candidates),
                     lowest_noise(candidates))
    write_seed(data, output, design_path)
    Path(study).parent.mkdir(parents=True, exist_ok=True)
    Path(study).write_text(study_text(data, corners), encoding="utf-8")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hubris.seed",
                                     description="Seed the OTA from the gm/ID tables.")
    parser.add_argument("--design", type=Path, default=DESIGN_PATH)
    parser.add_argument("--tables", type=Path, default=gmid.OUTPUT)
    parser.add_argument("--output", type=Path, default=OUTPUT_PATH)
    parser.add_argument("--study", type=Path, default=STUDY_PATH)
    args = parser.parse_args(argv)
    try:
        data = run(args.design, args.tables, args.output, args.study)
    except SeedError as error:
        print(f"hubris.seed: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: p {data['network']['p']}, closes all rows: {data['closes_all']}, "
          f"{len(data['misses'])} row misses, {len(data['headroom_misses'])} headroom misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
