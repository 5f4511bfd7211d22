"""Unit-resistor solver of the dB-linear gain network."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from hubris import yamlfile

CODES = 32
REFERENCE_CODE = 16
STRING_UNITS = CODES - 1
LOW_END_DB = -8.0
STEP_DB = 0.5
END_LIMIT_DB = 0.5
DNL_LIMIT_LSB = 0.5

# Magic draws the resistor body 0.16 um shorter than l, and below this the
# body breaks P+poly.1a.
MIN_LENGTH_UM = 0.51

RESISTOR_FAMILY = "sky130_fd_pr__res_xhigh_po_"
DESIGN_PATH = Path("design/ct_integrator.yaml")
OUTPUT_PATH = Path("design/gain_network.yaml")


class SolverError(ValueError):
    """The gain network cannot be solved from the given inputs."""


# xhigh_po parameters at tt
POLY_CD = 0.0                # sw_polycd, parameters_fet_tt.spice
SHEET_OHM = 2000.0           # sw_sky130_fd_pr__res_xhigh_po_rs, parameters_res_nom.spice
HEAD_SCALE = 1.0             # sw_poly_head_res, parameters_res_nom.spice
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
CROWDING_WIDTH_UM = 0.69
CROWDING_SLOPE = 0.0672


def device_ohm(w_um, l_um):
    """Zero-bias resistance of one xhigh_po device at tt.

    Follows the subcircuit sky130_fd_pr__res_xhigh_po in
    combined/continuous/models_resistors.spice: a body of leff/weff squares
    between two heads. The voltage and substrate coefficients are 1 at zero
    bias and the temperature terms are left out.
    """
    w_um = _number(w_um, "resistor width w_um")
    l_um = _number(l_um, "resistor length l_um")
    if w_um <= 0:
        raise SolverError(f"resistor width {w_um} um must be positive")
    if l_um < MIN_LENGTH_UM:
        raise SolverError(f"resistor length {l_um} um is below {MIN_LENGTH_UM} um "
                          "(P+poly.1a)")

    leff = l_um - LENGTH_LOSS_UM
    weff = w_um - WIDTH_LOSS_UM + 2 * POLY_CD
    crowded = weff - CROWDING_SLOPE * max(CROWDING_WIDTH_UM - w_um, 0.0)
    head = HEAD_OHM_UM / (crowded + HEAD_WIDTH_UM) * HEAD_SCALE
    body = SHEET_OHM * leff / crowded
    return body + 2 * head


def device_length(w_um, ohm, longest_um=2000.0):
    """Length of one xhigh_po device of this width nearest to ohm, on a 0.01 um grid."""
    low, high = MIN_LENGTH_UM, longest_um
    if device_ohm(w_um, low) > ohm:
        raise SolverError(f"{ohm:.0f} ohm is below the shortest xhigh_po device of w {w_um} um")
    if device_ohm(w_um, high) < ohm:
        raise SolverError(f"{ohm:.0f} ohm is past the longest xhigh_po device of w {w_um} um")
    for _ in range(60):
        middle = (low + high) / 2
        if device_ohm(w_um, middle) < ohm:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


@dataclass(frozen=True)
class Geometry:
    model: str
    w_um: float
    l_um: float

    def __post_init__(self):
        if not isinstance(self.model, str) or not self.model.startswith(RESISTOR_FAMILY):
            raise SolverError(f"resistor model {self.model!r} is not a "
                              f"{RESISTOR_FAMILY}* device")
        w_um = _number(self.w_um, "resistor width w_um")
        suffix = f"{w_um:.2f}".replace(".", "p")
        if self.model != RESISTOR_FAMILY + suffix:
            raise SolverError(f"resistor model {self.model} does not have "
                              f"w = {w_um} um")
        device_ohm(self.w_um, self.l_um)


@dataclass(frozen=True)
class Wire:
    ra_ohm: tuple
    rb_ohm: float
    common_ohm: float


@dataclass(frozen=True)
class Solution:
    geometry: Geometry
    p: int
    rb_units: int
    fixed_units: int
    r_device_ohm: float
    r_switch_ohm: float
    r_rz_ohm: float
    wire: Wire
    ratios: tuple  # I(k)/I(16), negative for an inverted code

    @property
    def r_unit_ohm(self):
        return self.r_device_ohm / self.p

    @property
    def r_ref_ohm(self):
        return self.rb_units * self.r_unit_ohm

    @property
    def code_units(self):
        return [self.fixed_units + STRING_UNITS - k for k in range(CODES)]

    @property
    def gains_db(self):
        return [20 * math.log10(abs(r)) if r else -math.inf for r in self.ratios]

    @property
    def dnl_lsb(self):
        gains = self.gains_db
        return [(gains[k + 1] - gains[k]) / STEP_DB - 1 for k in range(CODES - 1)]

    @property
    def max_dnl_lsb(self):
        return max(abs(d) for d in self.dnl_lsb)

    @property
    def worst_error_db(self):
        return max(abs(g - target_db(k)) for k, g in enumerate(self.gains_db))


def target_db(code):
    return LOW_END_DB + STEP_DB * code


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SolverError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SolverError(f"{name} must be finite, not {value!r}")
    return float(value)


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SolverError(f"{name} must be an integer, not {value!r}")
    if value < least:
        raise SolverError(f"{name} is {value}, below {least}")
    return value


def _resistance(value, name):
    value = _number(value, name)
    if value < 0:
        raise SolverError(f"{name} is negative ({value})")
    return value


def _check_wire(result):
    if not isinstance(result, dict):
        raise SolverError(f"wire model returned {type(result).__name__}, not a dict")
    for key in ("ra_ohm", "rb_ohm", "common_ohm"):
        if key not in result:
            raise SolverError(f"wire model result has no {key}")
    ra = result["ra_ohm"]
    if not isinstance(ra, (list, tuple)) or len(ra) != CODES:
        raise SolverError(f"wire model ra_ohm must list {CODES} resistances")

    return Wire(ra_ohm=tuple(_resistance(r, f"wire model ra_ohm[{k}]")
                             for k, r in enumerate(ra)),
                rb_ohm=_resistance(result["rb_ohm"], "wire model rb_ohm"),
                common_ohm=_resistance(result["common_ohm"], "wire model common_ohm"))


def _ratios(r_unit, rb_units, fixed_units, r_switch, r_rz, wire):
    r_b = rb_units * r_unit + wire.rb_ohm
    r_common = r_rz + wire.common_ohm
    currents = []
    for k in range(CODES):
        r_a = (fixed_units + STRING_UNITS - k) * r_unit + r_switch + wire.ra_ohm[k]
        currents.append((1 / r_a - 1 / r_b) / (1 + r_common * (1 / r_a + 1 / r_b)))

    reference = currents[REFERENCE_CODE]
    if not reference > 0:
        return None
    return tuple(i / reference for i in currents)


def _build(geometry, r_device, p, rb_units, fixed_units, r_switch, r_rz, wire_model):
    rb_devices, rb_steps = divmod(rb_units, p)
    fixed_devices, fixed_steps = divmod(fixed_units, p)
    counts = {"p": p, "rb_devices": rb_devices, "rb_units": rb_steps,
              "fixed_devices": fixed_devices, "fixed_units": fixed_steps,
              "string_units": STRING_UNITS}
    wire = _check_wire(wire_model(counts))
    ratios = _ratios(r_device / p, rb_units, fixed_units, r_switch, r_rz, wire)
    if ratios is None:
        return None
    return Solution(geometry=geometry, p=p, rb_units=rb_units, fixed_units=fixed_units,
                    r_device_ohm=r_device, r_switch_ohm=r_switch, r_rz_ohm=r_rz,
                    wire=wire, ratios=ratios)


def evaluate(geometry, p, rb_units, fixed_units, r_switch, r_rz, wire_model):
    """Gains of one set of unit counts against the exact law."""
    p = _count(p, "devices per unit p", 1)
    rb_units = _count(rb_units, "R_B units", 1)
    fixed_units = _count(fixed_units, "fixed R_A units N_31", 1)
    r_switch = _resistance(r_switch, "tap switch resistance")
    r_rz = _resistance(r_rz, "SW1 resistance")

    solution = _build(geometry, device_ohm(geometry.w_um, geometry.l_um), p,
                      rb_units, fixed_units, r_switch, r_rz, wire_model)
    if solution is None:
        raise SolverError(f"code {REFERENCE_CODE} carries no signal with "
                          f"M = {rb_units} and N_31 = {fixed_units}")
    return solution


def check_solution(solution):
    """Refuse a solution whose ends or DNL miss the gain limits."""
    for k, ratio in enumerate(solution.ratios):
        if not ratio > 0:
            raise SolverError(f"code {k} is inverted (gain ratio {ratio:.4g})")

    gains = solution.gains_db
    for code in (0, CODES - 1):
        if abs(gains[code] - target_db(code)) > END_LIMIT_DB:
            raise SolverError(f"code {code} gain {gains[code]:.4f} dB is more than "
                              f"{END_LIMIT_DB} dB from {target_db(code):+.1f} dB")

    if solution.max_dnl_lsb > DNL_LIMIT_LSB:
        raise SolverError(f"largest |DNL| {solution.max_dnl_lsb:.4f} LSB is above "
                          f"{DNL_LIMIT_LSB} LSB")
    return solution


def rank(solution):
    # Rounded so that equal worst errors fall through to the DNL.
    return (round(solution.worst_error_db, 9), round(solution.max_dnl_lsb, 9))


def best(solutions):
    if not solutions:
        raise SolverError("no solutions to choose from")
    return min(solutions, key=rank)


def solve(r_ref_target, geometry, p_choices, r_switch, r_rz, wire_model,
          r_ref_tolerance):
    """Best unit counts for a target R_REF, or SolverError."""
    r_ref_target = _number(r_ref_target, "R_REF target")
    if r_ref_target <= 0:
        raise SolverError(f"R_REF target {r_ref_target} ohm must be positive")
    r_ref_tolerance = _number(r_ref_tolerance, "R_REF tolerance")
    if not 0 <= r_ref_tolerance < 1:
        raise SolverError(f"R_REF tolerance {r_ref_tolerance} must lie in [0, 1)")
    if not isinstance(p_choices, (list, tuple)) or not p_choices:
        raise SolverError("devices per unit must be a non-empty list")
    p_choices = [_count(p, "devices per unit p", 1) for p in p_choices]
    r_switch = _resistance(r_switch, "tap switch resistance")
    r_rz = _resistance(r_rz, "SW1 resistance")
    r_device = device_ohm(geometry.w_um, geometry.l_um)

    # Search every unit count in the R_REF window
    window = r_ref_tolerance * r_ref_target
    passing = []
    refused = []
    in_window = 0
    for p in p_choices:
        r_unit = r_device / p
        lowest = max(1, math.floor((r_ref_target - window) / r_unit))
        highest = math.ceil((r_ref_target + window) / r_unit)
        for rb_units in range(lowest, highest + 1):
            if abs(rb_units * r_unit - r_ref_target) > window:
                continue
            in_window += 1
            for fixed_units in range(1, rb_units - REFERENCE_CODE + 1):
                solution = _build(geometry, r_device, p, rb_units, fixed_units,
                                  r_switch, r_rz, wire_model)
                if solution is None:
                    continue
                try:
                    passing.append(check_solution(solution))
                except SolverError as error:
                    refused.append((rank(solution), str(error)))

    if not in_window:
        raise SolverError(f"no unit count puts R_REF within {r_ref_tolerance:.1%} "
                          f"of {r_ref_target} ohm with p in {p_choices}")
    if not passing:
        closest = min(refused)[1] if refused else "no usable gain law"
        raise SolverError("no unit counts meet the end-point and DNL limits "
                          f"(closest: {closest})")
    return best(passing)


@dataclass(frozen=True)
class Design:
    r_ref_ohm: float
    r_ref_tolerance: float
    geometry: Geometry
    p_choices: tuple
    tap_ohm: float
    rz_ohm: float


def _design_from_tree(tree, path):
    def lookup(dotted):
        return yamlfile.lookup(tree, dotted, path, SolverError)

    def checked(check, *args):
        try:
            return check(*args)
        except SolverError as error:
            raise SolverError(f"{path}: {error}") from None

    def number(dotted):
        return checked(_number, lookup(dotted), dotted)

    choices = lookup("gain_network.devices_per_unit")
    if not isinstance(choices, list) or not choices:
        raise SolverError(f"{path}: gain_network.devices_per_unit must be a non-empty list")

    return Design(r_ref_ohm=number("gain_network.r_ref_ohm"),
                  r_ref_tolerance=number("gain_network.r_ref_tolerance"),
                  geometry=checked(Geometry, lookup("gain_network.resistor.model"),
                                   number("gain_network.resistor.w_um"),
                                   number("gain_network.resistor.l_um")),
                  p_choices=tuple(checked(_count, p, "gain_network.devices_per_unit entry", 1)
                                  for p in choices),
                  tap_ohm=number("gain_network.tap_switch.r_on_ohm"),
                  rz_ohm=number("gain_network.rz_switch.r_on_ohm"))


def load_design(path):
    """Read the gain_network section of the design YAML."""
    return _design_from_tree(yamlfile.read(path, SolverError), path)


def _ohm(value):
    return round(value, 3) + 0.0


def _db(value):
    return round(value, 4) + 0.0


def write_gain_network(solution, path, source=DESIGN_PATH):
    rb_devices, rb_steps = divmod(solution.rb_units, solution.p)
    fixed_devices, fixed_steps = divmod(solution.fixed_units, solution.p)
    gains = solution.gains_db
    dnl = solution.dnl_lsb
    codes = [{"code": k, "units": units, "gain_db": _db(gains[k]),
              "dnl_lsb": _db(dnl[k]) if k < CODES - 1 else None}
             for k, units in enumerate(solution.code_units)]

    data = {
        "resistor": {"model": solution.geometry.model,
                     "w_um": solution.geometry.w_um,
                     "l_um": solution.geometry.l_um,
                     "r_device_ohm": _ohm(solution.r_device_ohm)},
        "devices_per_unit": solution.p,
        "r_unit_ohm": _ohm(solution.r_unit_ohm),
        "r_ref_ohm": _ohm(solution.r_ref_ohm),
        "rb": {"units": solution.rb_units, "devices": rb_devices,
               "step_units": rb_steps},
        "fixed": {"units": solution.fixed_units, "devices": fixed_devices,
                  "step_units": fixed_steps},
        "string_units": STRING_UNITS,
        "switch": {"tap_ohm": _ohm(solution.r_switch_ohm),
                   "rz_ohm": _ohm(solution.r_rz_ohm)},
        "wire": {"ra_ohm": [_ohm(r) for r in solution.wire.ra_ohm],
                 "rb_ohm": _ohm(solution.wire.rb_ohm),
                 "common_ohm": _ohm(solution.wire.common_ohm)},
        "codes": codes,
        "low_end_db": _db(gains[0]),
        "high_end_db": _db(gains[-1]),
        "max_dnl_lsb": _db(solution.max_dnl_lsb),
    }
    header = (f"# Generated by hubris.solver from {Path(source).as_posix()} "
              "(make design). Do not edit.\n")
    body = yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=100)
    Path(path).write_text(header + body, encoding="utf-8")


def _floorplan_wire_model():
    try:
        from hubris.layout.gain_network import wire_model
    except ImportError as error:
        raise SolverError("the wire model hubris.layout.gain_network.wire_model "
                          f"cannot be imported ({error})") from error
    return wire_model


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hubris.solver",
        description="Solve the unit counts of the gain network.")
    parser.add_argument("--design", type=Path, default=DESIGN_PATH)
    parser.add_argument("--output", type=Path, default=OUTPUT_PATH)
    args = parser.parse_args(argv)

    try:
        design = load_design(args.design)
        wire_model = _floorplan_wire_model()
        solution = solve(design.r_ref_ohm, design.geometry, design.p_choices,
                         design.tap_ohm, design.rz_ohm, wire_model,
                         design.r_ref_tolerance)
        write_gain_network(solution, args.output, source=args.design)
    except SolverError as error:
        print(f"hubris.solver: {error}", file=sys.stderr)
        return 1

    print(f"{args.output}: p {solution.p}, M {solution.rb_units}, "
          f"N_31 {solution.fixed_units}, code 0 {solution.gains_db[0]:.4f} dB, "
          f"code 31 {solution.gains_db[-1]:.4f} dB, "
          f"largest |DNL| {solution.max_dnl_lsb:.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
